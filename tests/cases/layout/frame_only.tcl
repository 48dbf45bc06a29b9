# the template frame alone, two sites wide
namespace eval frame_only {
    namespace path ::template
}

proc frame_only::draw {} {
    frame 0.96 {} 1
}
