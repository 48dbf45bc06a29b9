# magic driver: draws $env(CELL) from layout/CELL.tcl on the template,
# refuses a cell with drc errors, writes build/gds/CELL.gds and build/lef/CELL.lef

proc fail {message} {
    puts stderr "layout: $message"
    exit 1
}

if {![info exists env(CELL)]} { fail "CELL is not set" }
set cell $env(CELL)
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]
if {![file readable layout/$cell.tcl]} { fail "no layout/$cell.tcl" }

if {[catch {
    source layout/template.tcl
    template::read spec/template.toml
    source layout/$cell.tcl
} message]} { fail $message }

if {[catch {
    drc off
    load $cell -silent
    template::setup
    if {[catch {${cell}::draw} message]} { fail "$cell: $message" }
    select top cell

    drc on
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    if {$count ne "" && $count > 0} {
        foreach {why boxes} [drc listall why] {
            foreach area $boxes {
                set microns [lmap value $area { format %.3f [expr {$value / double($template::scale)}] }]
                puts stderr "drc: $why at $microns um"
            }
        }
        fail "$cell has $count drc errors in magic's rules"
    }

    file mkdir $build/gds $build/lef
    gds write $build/gds/$cell.gds
    lef write $build/lef/$cell.lef -pinonly
} message]} { fail "$message $::errorInfo" }
puts "layout: $cell written"
quit -noprompt
