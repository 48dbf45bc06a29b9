namespace eval sim {}

# ngspice decks of one characterisation job, and the pool that runs them

proc sim::number {value} {
    return [format %.6g $value]
}

proc sim::header {title corner netlist} {
    set lines [list "* $title" \
        ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
        ".include [file normalize $netlist]" \
        ".temp [dict get $corner temp]" \
        "vvdd vdd 0 [dict get $corner vdd]" \
        "vvss vss 0 0"]
    return $lines
}

proc sim::instance {ports cell} {
    return "xcell [string tolower [join $ports { }]] $cell"
}

# one transient per point; each writes its vectors to point_N.txt
proc sim::control {points vectors} {
    set lines [list .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"]
    set number 0
    foreach point $points {
        dict for {name value} [dict get $point params] {
            lappend lines "alterparam $name=[number $value]"
        }
        set step [number [dict get $point step]]
        lappend lines reset "tran $step [format %.10g [dict get $point stop]] 0 $step" \
            "wrdata point_$number.txt [join $vectors { }]" "destroy all"
        incr number
    }
    lappend lines quit .endc .end
    return $lines
}

# runs each job's deck in one worker folder at a time, at most workers at once;
# done is called with the job and its folder once ngspice has exited cleanly
proc sim::run {jobs folder workers done} {
    variable queue $jobs
    variable running 0
    variable failures {}
    variable finished 0
    variable callback $done
    file mkdir $folder
    set kit $::env(PDK_ROOT)/$::env(PDK)/libs.tech/ngspice/.spiceinit
    for {set worker 0} {$worker < $workers} {incr worker} {
        set place [file join $folder worker_$worker]
        file delete -force $place
        file mkdir $place
        file copy $kit [file join $place .spiceinit]
        start $place
    }
    while {$running > 0} {
        vwait ::sim::finished
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
}

proc sim::start {place} {
    variable queue
    variable running
    if {[llength $queue] == 0} {
        return
    }
    set job [lindex $queue 0]
    set queue [lrange $queue 1 end]
    foreach old [glob -nocomplain -directory $place point_*.txt] {
        file delete $old
    }
    set deck [file join $place deck.sp]
    set channel [open $deck w]
    puts $channel [join [dict get $job deck] \n]
    close $channel
    set here [pwd]
    cd $place
    set pipe [open |[list ngspice -b deck.sp 2>@1] r]
    cd $here
    fconfigure $pipe -blocking 0
    variable logs
    dict set job started [clock milliseconds]
    set logs($pipe) {}
    incr running
    fileevent $pipe readable [list sim::collect $pipe $place $job]
}

proc sim::collect {pipe place job} {
    variable running
    variable failures
    variable finished
    variable logs
    append logs($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    set log $logs($pipe)
    unset logs($pipe)
    incr running -1

    # any error here is the job's failure, so the pool never stalls
    if {[catch {finish $job $place $status $message $log} problem]} {
        lappend failures "[dict get $job name]: $problem"
    }
    if {[catch {start $place} problem]} {
        lappend failures "[dict get $job name]: $problem"
    }
    incr finished
}

proc sim::finish {job place status message log} {
    variable callback
    variable seconds
    set name [dict get $job name]
    set channel [open [file join $place $name.log] w]
    puts -nonewline $channel $log
    close $channel
    set cell [dict get $job cell]
    if {![dict exists $seconds $cell]} {
        dict set seconds $cell 0.0
    }
    dict set seconds $cell [expr {[dict get $seconds $cell] \
        + ([clock milliseconds] - [dict get $job started]) / 1000.0}]
    if {$status} {
        error "ngspice failed: $message"
    }
    if {[regexp -line {^(.*[Ee]rror.*)$} $log -> line]} {
        error $line
    }
    ::$callback $job $place
}

set ::sim::seconds [dict create]
