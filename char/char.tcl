set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here sim.tcl]
source [file join $here liberty.tcl]
source [file join $here cells.tcl]
source [file join $here load.tcl]
package require json

# kit template of static cells: transitions in ns, loads in pF
set static_transitions {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
set static_loads {0.001 0.008 0.0234 0.039 0.0648 0.108 0.18 0.3}

# clocked cells: a sinusoidal power clock's 20 to 80 % time at each
# frequency of the sweep, and loads of a few following cells
set clock_frequencies {200e6 50e6 5e6 1e6}
set clocked_loads {0.001 0.005 0.015 0.04}

# the point of each clocked table at which pin capacitances are taken
set reference_transition 1
set reference_load 0

set thresholds {delay 0.5 lower 0.2 upper 0.8}

proc usage {} {
    puts stderr "usage: tclsh char/char.tcl CONFIG CORNER OUTPUT ?-workers N? ?-cells LIST?"
    exit 2
}

# the configuration as signoff reads it, includes merged
proc read_config {path} {
    set script {
import json, sys, tomllib
def load(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    included = data.pop("include", [])
    merged = {}
    for name in [included] if isinstance(included, str) else included:
        for key, value in load(name).items():
            merged[key] = combine(merged.get(key), value)
    for key, value in data.items():
        merged[key] = combine(merged.get(key), value)
    return merged
def combine(old, new):
    if isinstance(old, list) and isinstance(new, list):
        return old + new
    if isinstance(old, dict) and isinstance(new, dict):
        return {**old, **new}
    return new
print(json.dumps(load(sys.argv[1])))
}
    if {![file readable $path]} {
        error "no configuration $path"
    }
    return [json::json2dict [exec python3 -c $script $path]]
}

proc find_corner {config name} {
    foreach corner [dict get $config corner] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name in the configuration"
}

# the input edge: signoff's [models] waveform, else a straight ramp
proc read_waveform {config} {
    set waveform {{0 0} {1 1}}
    if {[dict exists $config models waveform]} {
        set waveform [dict get $config models waveform]
    }
    set first [lindex $waveform 0 0]
    set length [expr {[lindex $waveform end 0] - $first}]
    if {$length <= 0 || [lindex $waveform 0 1] != 0 || [lindex $waveform end 1] != 1} {
        error "the waveform must run from share 0 to share 1 in rising time"
    }
    set previous {-1 0}
    foreach point $waveform {
        lassign $point time share
        if {$time <= [lindex $previous 0] || $share < [lindex $previous 1] || $share > 1} {
            error "the waveform's times must rise and its shares must not fall: $point"
        }
        set previous $point
    }
    set normal {}
    foreach point $waveform {
        lappend normal [list [expr {([lindex $point 0] - $first) / double($length)}] \
            [lindex $point 1]]
    }
    return $normal
}

# 20 to 80 % time of the waveform as a share of its length
proc waveform_span {waveform} {
    set times {}
    set shares {}
    foreach point $waveform {
        lappend times [lindex $point 0]
        lappend shares [lindex $point 1]
    }
    set lower [measure::crossing $times $shares 0.2 rise 0 1]
    set upper [measure::crossing $times $shares 0.8 rise 0 1]
    return [expr {$upper - $lower}]
}

proc clock_transition {frequency} {
    set pi [expr {acos(-1)}]
    set span [expr {(acos(-0.6) - acos(0.6)) / $pi}]
    return [format %.5g [expr {$span / (2.0 * $frequency) * 1e9}]]
}

proc read_ports {netlist cell} {
    if {![file readable $netlist]} {
        error "no extracted netlist $netlist (signoff extract)"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    # continuation lines joined, as Magic wraps long port lists
    set text [regsub -all {\n\+} $text " "]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "$netlist holds no subcircuit $cell"
    }
    return $ports
}

proc read_area {lef cell} {
    if {![file readable $lef]} {
        error "no LEF $lef"
    }
    set channel [open $lef]
    set text [read $channel]
    close $channel
    set start [string first "MACRO $cell\n" $text]
    set end [string first "END $cell\n" $text $start]
    set pattern {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;}
    if {$start < 0 || $end < 0
            || ![regexp $pattern [string range $text $start $end] -> width height]} {
        error "$lef gives no size of $cell"
    }
    return [expr {$width * $height}]
}

# a Liberty function at one input state (pins given 0 or 1)
proc evaluate {function state} {
    set expression [regsub -all {([A-Za-z_][A-Za-z0-9_]*)'} $function {!\1}]
    if {[regexp {[^A-Za-z0-9_!&|^() ]} $expression]} {
        error "function $function: unknown operator"
    }
    set expression [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {[dict get $state &]}]
    return [expr [subst $expression]]
}

# every input with each side state under which an output follows it
proc find_arcs {outputs inputs} {
    set arcs {}
    foreach {output function} $outputs {
        foreach input $inputs {
            set others [lsearch -all -inline -exact -not $inputs $input]
            set count [expr {1 << [llength $others]}]
            for {set code 0} {$code < $count} {incr code} {
                set side [dict create]
                set bit 0
                foreach other $others {
                    dict set side $other [expr {($code >> $bit) & 1}]
                    incr bit
                }
                set low [evaluate $function [dict merge $side [dict create $input 0]]]
                set high [evaluate $function [dict merge $side [dict create $input 1]]]
                if {$low != $high} {
                    set sense [expr {$high ? "positive_unate" : "negative_unate"}]
                    lappend arcs [dict create output $output input $input side $side sense $sense]
                }
            }
        }
    }
    return $arcs
}

proc static_points {transitions loads span} {
    set points {}
    foreach transition $transitions {
        foreach load $loads {
            set edge [expr {$transition / $span * 1e-9}]

            # time for the output to settle: two edges, 1 ns and 30 kohm into the load
            set settle [expr {2.0 * $edge + 1e-9 + 3e4 * $load * 1e-12}]
            set start 0.2e-9
            set middle [expr {$start + $edge + $settle}]
            set stop [expr {$middle + $edge + $settle}]
            lappend points [dict create transition $transition load $load \
                start $start middle $middle stop $stop edge $edge \
                step [expr {$stop / 2000.0}] params [dict create load [expr {$load * 1e-12}] \
                edge $edge start $start middle $middle]]
        }
    }
    return $points
}

# static arc job: the input rises at start and falls at middle
proc static_job {cell corner netlist arc points waveform} {
    set vdd [dict get $corner vdd]
    set ports [read_ports $netlist $cell]
    set input [dict get $arc input]
    set output [dict get $arc output]
    set lines [sim::header "$cell [dict get $arc input] to $output" $corner $netlist]
    lappend lines ".param load=1e-15 edge=1e-9 start=0.2e-9 middle=10e-9"
    lappend lines "vinput [string tolower $input] 0 [edge_source $waveform $vdd {start 1 middle 0}]"
    dict for {pin value} [dict get $arc side] {
        lappend lines "vside_$pin [string tolower $pin] 0 [expr {$value ? $vdd : 0}]"
    }
    lappend lines "cload [string tolower $output] 0 {load}"
    lappend lines [sim::instance $ports $cell]
    set vectors [list v([string tolower $input]) v([string tolower $output]) i(vvdd) i(vinput)]
    lappend lines {*}[sim::control $points $vectors]
    set name "$cell.[dict get $arc output].$input.[side_name [dict get $arc side]]"
    return [dict create name $name cell $cell deck $lines arc $arc points $points]
}

proc side_name {side} {
    set parts {}
    dict for {pin value} $side {
        lappend parts $pin$value
    }
    if {[llength $parts] == 0} {
        return all
    }
    return [join $parts _]
}

# delays, slews, energies and input charge of one static point
proc measure_static {table point arc vdd} {
    global thresholds
    set times [measure::vector $table time]
    set input [measure::vector $table v([string tolower [dict get $arc input]])]
    set output [measure::vector $table v([string tolower [dict get $arc output]])]
    set supply [measure::vector $table i(vvdd)]
    set source [measure::vector $table i(vinput)]
    set supplies [lrepeat [llength $times] $vdd]
    set middle [dict get $point middle]
    set stop [dict get $point stop]
    set load [dict get $point load]
    set level [expr {[dict get $thresholds delay] * $vdd}]
    set lower [dict get $thresholds lower]
    set upper [dict get $thresholds upper]
    set positive [expr {[dict get $arc sense] eq "positive_unate"}]
    set result [dict create]
    foreach {edge from to} [list rise 0 $middle fall $middle $stop] {
        set output_edge [expr {($edge eq "rise") == $positive ? "rise" : "fall"}]
        set in_at [measure::crossing $times $input $level $edge $from $to]
        set out_at [measure::crossing $times $output $level $output_edge $from $to]
        dict set result $output_edge delay [expr {($out_at - $in_at) * 1e9}]
        dict set result $output_edge slew [expr {[measure::slew $times $output $vdd \
            $lower $upper $output_edge $from $to] * 1e9}]

        # supply energy less leakage, and less the load's charge where it rises
        set energy [measure::energy $times $supplies $supply $from $to]
        set leakage [expr {-$vdd * [measure::sample $times $supply $to]}]
        set energy [expr {$energy - $leakage * ($to - $from)}]
        if {$output_edge eq "rise"} {
            set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
        }
        dict set result $output_edge energy [expr {$energy * 1e12}]
        set charge [expr {-[measure::integral $times $source $from $to]}]
        dict set result input $edge [expr {abs($charge) / $vdd * 1e12}]
    }
    return $result
}

# clocked job: two cycles at each point, A following CLK in the first
# and A_N in the second
proc clocked_points {frequencies loads span} {
    set points {}
    foreach frequency $frequencies {
        set transition [clock_transition $frequency]
        foreach load $loads {
            set edge [expr {$transition / $span * 1e-9}]
            set cycle [expr {4.0 * $edge}]
            set stop [expr {$edge + 2.0 * $cycle}]
            lappend points [dict create transition $transition load $load edge $edge \
                cycle $cycle stop $stop step [expr {$edge / 200.0}] \
                params [dict create load [expr {$load * 1e-12}] edge $edge]]
        }
    }
    return $points
}

# a source that follows the waveform's edges, each starting at an
# expression of the parameters that alterparam sets for every point
proc edge_source {waveform vdd edges {invert 0}} {
    set level [expr {$invert ? $vdd : 0}]
    set points [list 0 $level]
    foreach {start rising} $edges {
        if {$invert} {
            set rising [expr {!$rising}]
        }
        foreach point $waveform {
            lassign $point share_time share
            if {!$rising} {
                set share [expr {1.0 - $share}]
            }
            lappend points "{$start+$share_time*edge}" [sim::number [expr {$share * $vdd}]]
        }
    }
    return "pwl([join $points { }])"
}

proc clocked_job {cell description corner netlist points waveform} {
    set vdd [dict get $corner vdd]
    set ports [read_ports $netlist $cell]
    lassign [lindex [dict get $description pairs] 0] true complement
    set clock [string tolower [dict get $description clock]]
    set clockb [string tolower [dict get $description clockb]]
    set lines [sim::header "$cell, data moving with $clock" $corner $netlist]
    lappend lines ".param load=1e-15 edge=1e-9"

    # edges in units of the edge length: cycle one from 1, cycle two from 5
    set first {1*edge 1 3*edge 0}
    set second {5*edge 1 7*edge 0}
    lappend lines "vclock $clock 0 [edge_source $waveform $vdd [concat $first $second]]"
    lappend lines "vclockb $clockb 0 [edge_source $waveform $vdd [concat $first $second] 1]"
    lappend lines "vtrue [string tolower $true] 0 [edge_source $waveform $vdd $first]"
    lappend lines "vcomplement [string tolower $complement] 0 [edge_source $waveform $vdd $second]"
    foreach {output function} [dict get $description outputs] {
        lappend lines "cload_[string tolower $output] [string tolower $output] 0 {load}"
    }
    lappend lines [sim::instance $ports $cell]
    set vectors [list v($clock) v($clockb) v([string tolower $true]) \
        v([string tolower $complement])]
    foreach {output function} [dict get $description outputs] {
        lappend vectors v([string tolower $output])
    }
    lappend vectors i(vclock) i(vclockb) i(vtrue) i(vcomplement) i(vvdd)
    lappend lines {*}[sim::control $points $vectors]
    return [dict create name "$cell.clocked" cell $cell deck $lines points $points]
}

# which output evaluates in each cycle: the one whose function holds
# with CLK and the cycle's data pin high
proc clocked_outputs {description} {
    lassign [lindex [dict get $description pairs] 0] true complement
    set clock [dict get $description clock]
    set cycles {}
    foreach data [list $true $complement] other [list $complement $true] {
        set state [dict create $clock 1 $data 1 $other 0]
        set found {}
        foreach {output function} [dict get $description outputs] {
            if {[evaluate $function $state]} {
                lappend found $output
            }
        }
        if {[llength $found] != 1} {
            error "[llength $found] outputs evaluate with $data high"
        }
        lappend cycles [list $data [lindex $found 0]]
    }
    return $cycles
}

proc measure_clocked {table point description vdd} {
    global thresholds
    set times [measure::vector $table time]
    set clock [string tolower [dict get $description clock]]
    set clockb [string tolower [dict get $description clockb]]
    lassign [lindex [dict get $description pairs] 0] true complement
    set level [expr {[dict get $thresholds delay] * $vdd}]
    set lower [dict get $thresholds lower]
    set upper [dict get $thresholds upper]
    set edge [dict get $point edge]
    set clock_wave [measure::vector $table v($clock)]
    set clockb_wave [measure::vector $table v($clockb)]
    set clock_current [measure::vector $table i(vclock)]
    set clockb_current [measure::vector $table i(vclockb)]
    set result [dict create]
    set index 0
    foreach cycle [clocked_outputs $description] source {vtrue vcomplement} {
        lassign $cycle data output
        set data_wave [measure::vector $table v([string tolower $data])]
        set output_wave [measure::vector $table v([string tolower $output])]
        set data_current [measure::vector $table i($source)]
        set begin [expr {(1 + 4 * $index) * $edge}]
        foreach {direction from to} [list rise $begin [expr {$begin + 2 * $edge}] \
                fall [expr {$begin + 2 * $edge}] [expr {$begin + 4 * $edge}]] {
            set out_at [measure::crossing $times $output_wave $level $direction $from $to]
            foreach pin [list [dict get $description clock] $data] wave [list $clock_wave $data_wave] {
                set in_at [measure::crossing $times $wave $level $direction $from $to]
                dict set result $output $pin $direction delay [expr {($out_at - $in_at) * 1e9}]
            }
            dict set result $output slew $direction [expr {[measure::slew $times $output_wave \
                $vdd $lower $upper $direction $from $to] * 1e9}]

            # energy from each clock source over its edge alone, per data state. A
            # sinusoidal power clock has no flat top or bottom, so the leakage of the
            # stimulus's holds would otherwise count as clock energy.
            set clockb_direction [expr {$direction eq "rise" ? "fall" : "rise"}]
            set edge_end [expr {$from + $edge}]
            dict set result energy $data [dict get $description clock] $direction \
                [expr {[measure::energy $times $clock_wave $clock_current $from $edge_end] * 1e12}]
            dict set result energy $data [dict get $description clockb] $clockb_direction \
                [expr {[measure::energy $times $clockb_wave $clockb_current $from $edge_end] * 1e12}]
            dict set result charge $data $direction \
                [expr {abs([measure::integral $times $data_current $from $to]) / $vdd * 1e12}]
            dict set result charge [dict get $description clock] $data $direction \
                [expr {abs([measure::integral $times $clock_current $from $to]) / $vdd * 1e12}]
            dict set result charge [dict get $description clockb] $data $direction \
                [expr {abs([measure::integral $times $clockb_current $from $to]) / $vdd * 1e12}]
        }
        incr index
    }
    return $result
}

# leakage from VDD at each legal input state, one operating point each
proc leakage_states {description inputs} {
    set states {}
    if {[dict get $description kind] eq "clocked"} {
        set clock [dict get $description clock]
        set clockb [dict get $description clockb]
        lassign [lindex [dict get $description pairs] 0] true complement
        foreach values {{0 1 0 0} {1 0 1 0} {1 0 0 1}} {
            lappend states [dict create {*}[concat {*}[lmap pin \
                [list $clock $clockb $true $complement] value $values {list $pin $value}]]]
        }
        return $states
    }
    set count [expr {1 << [llength $inputs]}]
    for {set code 0} {$code < $count} {incr code} {
        set state [dict create]
        set bit [llength $inputs]
        foreach pin $inputs {
            incr bit -1
            dict set state $pin [expr {($code >> $bit) & 1}]
        }
        lappend states $state
    }
    return $states
}

proc leakage_job {cell corner netlist states} {
    set vdd [dict get $corner vdd]
    set ports [read_ports $netlist $cell]
    set lines [sim::header "$cell leakage" $corner $netlist]
    set pins [dict keys [lindex $states 0]]
    foreach pin $pins {
        lappend lines ".param level_[string tolower $pin]=0"
        lappend lines "vinput_[string tolower $pin] [string tolower $pin] 0 {level_[string tolower $pin]}"
    }
    lappend lines [sim::instance $ports $cell] .control "set num_threads=1"
    set number 0
    foreach state $states {
        dict for {pin value} $state {
            lappend lines "alterparam level_[string tolower $pin]=[expr {$value ? $vdd : 0}]"
        }
        lappend lines reset op "let current = vvdd#branch" "echo \"leakage $number \$&current\""
        incr number
    }
    lappend lines quit .endc .end
    return [dict create name "$cell.leakage" cell $cell deck $lines states $states]
}

proc read_leakage {log count vdd} {
    set values {}
    for {set number 0} {$number < $count} {incr number} {
        if {![regexp -line "^leakage $number (\\S+)\\s*\$" $log -> current]
                || ![string is double -strict $current]} {
            error "no leakage current of state $number"
        }
        lappend values [expr {-$current * $vdd * 1e12}]
    }
    return $values
}

# job results, filled in by the pool's callback
proc collect {job place} {
    global results corner
    set vdd [dict get $corner vdd]
    set name [dict get $job name]
    if {[dict exists $job states]} {
        set channel [open [file join $place $name.log]]
        set log [read $channel]
        close $channel
        dict set results $name [read_leakage $log [llength [dict get $job states]] $vdd]
        return
    }
    set measured {}
    set number 0
    foreach point [dict get $job points] {
        set path [file join $place point_$number.txt]
        set table [measure::read_table $path]
        if {[dict exists $job arc]} {
            lappend measured [measure_static $table $point [dict get $job arc] $vdd]
        } else {
            lappend measured [measure_clocked $table $point [dict get $::cells [dict get $job cell]] $vdd]
        }
        file delete $path
        incr number
    }
    dict set results $name $measured
}

# max_capacitance of each output of a clocked cell: the load search's wire
# plus this library's capacitance of the receiver's pin on that output, at
# most the last load of the table
proc limit_loads {plan plans config folder workers} {
    global results
    if {[dict get $plan description kind] ne "clocked"} {
        return $plan
    }
    set cell [dict get $plan cell]
    set receiver $::load::receiver
    set receiving [lsearch -inline -index 0 [lmap other $plans {list [dict get $other cell] $other}] $receiver]
    if {[llength $receiving] == 0} {
        error "$cell needs $receiver characterised in the same run, to load its outputs"
    }
    set receiving [lindex $receiving 1]
    set slow [load::slow_corner $config]
    set outputs [dict keys [dict get $plan description outputs]]
    set ones [load::stated_ones $config $cell $outputs [dict get $slow vdd]]
    set top [expr {[lindex $::clocked_loads end] * 1e3}]
    set started [clock milliseconds]
    set wire [load::search $cell [dict get $plan description] $slow build/extracted/$cell.spice \
        [dict get $receiving description] build/extracted/$receiver.spice $ones $top \
        [file join $folder load] $workers]
    set pins [liberty::data_capacitances $receiving $results]
    foreach cycle [load::followers [dict get $plan description]] \
            input [load::followers [dict get $receiving description]] {
        set pin [lindex [dict get $pins [lindex $input 0]] 0]
        dict set plan max_capacitance [lindex $cycle 1] \
            [expr {min($wire * 1e-3 + $pin, [lindex $::clocked_loads end])}]
    }
    puts [format "load search of %s at %s: %.2f fF of wire in %.1f s" $cell [dict get $slow name] \
        $wire [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $plan
}

proc settings {config path plans workers} {
    set settings [dict create config $path workers $workers]
    if {[llength [lsearch -all -exact [lmap plan $plans {dict get $plan description kind}] clocked]] > 0} {
        dict set settings load_corner [dict get [load::slow_corner $config] name]
    }
    return $settings
}

proc main {arguments} {
    global cells results corner static_transitions static_loads clock_frequencies clocked_loads
    set workers 1
    set chosen {}
    set positional {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        if {$argument eq "-workers"} {
            incr index
            set workers [lindex $arguments $index]
            if {![string is integer -strict $workers] || $workers < 1} {
                usage
            }
        } elseif {$argument eq "-cells"} {
            incr index
            set value [lindex $arguments $index]
            if {$index >= [llength $arguments] || [llength $value] == 0 || [string index $value 0] eq "-"} {
                usage
            }
            set chosen [lindex $arguments $index]
        } else {
            lappend positional $argument
        }
    }
    if {[llength $positional] != 3} {
        usage
    }
    lassign $positional config_path corner_name output
    set config [read_config $config_path]
    set corner [find_corner $config $corner_name]
    set waveform [read_waveform $config]
    set span [waveform_span $waveform]
    set library [file rootname [file tail $output]]

    # a cell that is drawn but not yet described is left out by naming the others
    set listed [dict get $config library cells]
    if {[llength $chosen] == 0} {
        set chosen $listed
    }
    foreach cell $chosen {
        if {$cell ni $listed} {
            error "$cell is not among the cells of $config_path"
        }
    }

    set jobs {}
    set plans {}
    foreach cell $chosen {
        if {![dict exists $cells $cell]} {
            error "the characteriser has no description of $cell"
        }
        set description [dict get $cells $cell]
        set netlist build/extracted/$cell.spice
        set ports [read_ports $netlist $cell]
        set outputs [dict keys [dict get $description outputs]]
        set inputs {}
        foreach port $ports {
            if {$port ni $outputs && $port ni {VDD VSS}} {
                lappend inputs $port
            }
        }
        set states [leakage_states $description $inputs]
        lappend jobs [leakage_job $cell $corner $netlist $states]
        if {[dict get $description kind] eq "clocked"} {
            set points [clocked_points $clock_frequencies $clocked_loads $span]
            lappend jobs [clocked_job $cell $description $corner $netlist $points $waveform]
            set arcs {}
        } else {
            set points [static_points $static_transitions $static_loads $span]
            set arcs [find_arcs [dict get $description outputs] $inputs]
            foreach arc $arcs {
                lappend jobs [static_job $cell $corner $netlist $arc $points $waveform]
            }
        }
        lappend plans [dict create cell $cell description $description ports $ports \
            inputs $inputs outputs $outputs states $states arcs $arcs points $points \
            area [read_area [dict get $description lef] $cell]]
    }

    set results [dict create]
    set folder [file join build char $library]
    set started [clock milliseconds]
    sim::run $jobs $folder $workers collect
    set plans [lmap plan $plans {limit_loads $plan $plans $config $folder $workers}]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    file mkdir [file dirname $output]
    set channel [open $output.tmp w]
    puts -nonewline $channel [liberty::library $library $corner $plans $results $waveform \
        [settings $config $config_path $plans $workers]]
    close $channel
    file rename -force $output.tmp $output
    dict for {cell time} $::sim::seconds {
        puts [format "characterised %s at %s: %.1f s of ngspice" $cell $corner_name $time]
    }
    puts [format "wrote %s in %.1f s with %d workers" $output $seconds $workers]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
