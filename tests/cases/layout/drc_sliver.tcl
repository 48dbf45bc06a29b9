# the template frame with a metal1 sliver 0.10 um wide, under the 0.16 um minimum
namespace eval drc_sliver {
    namespace path ::template
}

proc drc_sliver::draw {} {
    frame 0.96 {} 1
    rect m1 0.40 1.20 0.50 2.20
}
