# a drawing that calls a procedure that does not exist
namespace eval tcl_error {
    namespace path ::template
}

proc tcl_error::draw {} {
    frame 0.96 {} 1
    no_such_procedure 1 2
}
