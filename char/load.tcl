namespace eval load {}

# max_capacitance of clocked outputs: the largest wire to VSS, the same on
# every output, at which each output still drives a receiving pcd_buf with
# its 1 within the stated swing, at the slow corner with a 200 MHz
# sinusoidal power clock. The cell's inputs come from a pcd_buf fed by an
# ideal pair, and the receiver drives a further pcd_buf.
set load::receiver pcd_buf
set load::frequency 200e6
set load::settle {0 1}
set load::bits {0 0 1 1 1 0 1 0 0}
set load::points_per_cycle 400

# the search walks a grid of resolution fF, probes points in each round
set load::resolution 0.01
set load::probes 8

# the configuration's slow corner, the one of process ss
proc load::slow_corner {config} {
    set found [lmap corner [dict get $config corner] {
        expr {[dict get $corner process] eq "ss" ? $corner : [continue]}
    }]
    if {[llength $found] != 1} {
        error "[llength $found] corners of process ss in the configuration, one is needed"
    }
    return [lindex $found 0]
}

# a level of [[cell]] levels at this vdd: a number, or vdd less or plus one
proc load::level {text vdd} {
    set text [string trim $text]
    set number {[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    if {[regexp "^$number\$" $text]} {
        return $text
    }
    if {$text eq "vdd"} {
        return $vdd
    }
    if {[regexp "^vdd\\s*(\[-+\])\\s*($number)\$" $text -> sign offset]} {
        return [expr "$vdd $sign $offset"]
    }
    error "level $text is neither a number nor vdd less or plus one"
}

# the stated lowest 1 of each output of the cell, from its [[cell]] levels
proc load::stated_ones {config cell outputs vdd} {
    set entries {}
    if {[dict exists $config cell]} {
        set entries [lmap entry [dict get $config cell] {
            expr {[dict get $entry name] eq $cell ? $entry : [continue]}
        }]
    }
    if {[llength $entries] != 1} {
        error "[llength $entries] \[\[cell\]\] entries name $cell, one with its levels is needed"
    }
    set ones [dict create]
    foreach output $outputs {
        if {![dict exists [lindex $entries 0] levels $output]} {
            error "$cell states no levels of $output"
        }
        set pair [dict get [lindex $entries 0] levels $output]
        if {[llength $pair] != 2} {
            error "$cell levels of $output: a highest 0 and a lowest 1 are needed"
        }
        dict set ones $output [level [lindex $pair 1] $vdd]
    }
    return $ones
}

# the input that each output of a single-pair clocked cell follows: its
# true pin for one output and the complement for the other
proc load::followers {description} {
    if {[llength [dict get $description pairs]] != 1} {
        error "the load search drives cells of one input pair"
    }
    return [clocked_outputs $description]
}

proc load::instance {name ports nodes cell} {
    set connected {}
    foreach port $ports {
        if {![dict exists $nodes $port]} {
            error "$name: no node for port $port of $cell"
        }
        lappend connected [dict get $nodes $port]
    }
    return "$name [join $connected { }] $cell"
}

# nodes of a single-pair clocked cell: the pair, its outputs and supplies
proc load::nodes {description inputs outputs} {
    lassign [lindex [dict get $description pairs] 0] true complement
    set nodes [dict create [dict get $description clock] clk [dict get $description clockb] clkb \
        VDD vdd VSS vss $true [lindex $inputs 0] $complement [lindex $inputs 1]]
    foreach cycle [followers $description] node $outputs {
        dict set nodes [lindex $cycle 1] $node
    }
    return $nodes
}

proc load::data_source {bits frequency} {
    set points [list 0 [lindex $bits 0]]
    for {set number 1} {$number < [llength $bits]} {incr number} {
        set before [lindex $bits [expr {$number - 1}]]
        set after [lindex $bits $number]
        if {$before != $after} {
            lappend points [sim::number [expr {($number - 0.001) / $frequency}]] $before \
                [sim::number [expr {$number / $frequency}]] $after
        }
    }
    return "pwl([join $points { }])"
}

# the deck: ideal pair, driver, the cell with its wire, receivers and their loads
proc load::job {cell description corner netlist receiver_description receiver_netlist points} {
    variable receiver
    variable frequency
    variable settle
    variable bits
    set vdd [dict get $corner vdd]
    set lines [sim::header "$cell outputs on a wire and a receiving $receiver" $corner $netlist]
    if {[file normalize $receiver_netlist] ne [file normalize $netlist]} {
        lappend lines ".include [file normalize $receiver_netlist]"
    }
    lappend lines ".param wire=0" \
        "bclk clk 0 v = [sim::number [expr {$vdd / 2.0}]]*(1-cos(2*pi*$frequency*time))" \
        "bclkb clkb 0 v = $vdd-v(clk)" \
        "vdata d 0 [data_source [concat $settle $bits] $frequency]" \
        "bsource source 0 v = v(d)*v(clk)" \
        "bsource_n source_n 0 v = (1-v(d))*v(clk)"

    set receiver_ports [read_ports $receiver_netlist $receiver]
    set ports [read_ports $netlist $cell]
    lappend lines [instance xdriver $receiver_ports \
        [nodes $receiver_description {source source_n} {in in_n}] $receiver]
    set outputs [lmap cycle [followers $description] {string tolower [lindex $cycle 1]}]
    lappend lines [instance xcell $ports [nodes $description {in in_n} $outputs] $cell]
    foreach output $outputs {
        lappend lines "cwire_$output $output vss {wire}"
    }
    lappend lines [instance xreceiver $receiver_ports \
        [nodes $receiver_description $outputs {received received_n}] $receiver]
    lappend lines [instance xend $receiver_ports \
        [nodes $receiver_description {received received_n} {end end_n}] $receiver]
    set vectors [concat v(clk) [lmap output $outputs {string cat v( $output )}]]
    lappend lines {*}[sim::control $points $vectors]
    return [dict create name "$cell.load" cell $cell deck $lines points $points]
}

proc load::point {wire} {
    variable frequency
    variable settle
    variable bits
    variable points_per_cycle
    set step [expr {1.0 / ($points_per_cycle * $frequency)}]
    return [dict create wire $wire step $step \
        stop [expr {[llength [concat $settle $bits]] / $frequency}] \
        params [dict create wire [expr {$wire * 1e-15}]]]
}

# lowest peak of each output's 1 over the measured evaluation half-cycles
proc load::lowest_ones {table description} {
    variable frequency
    variable settle
    variable bits
    set times [measure::vector $table time]
    set lowest [dict create]
    foreach cycle [followers $description] one {1 0} {
        set output [lindex $cycle 1]
        set values [measure::vector $table v([string tolower $output])]
        set peaks {}
        set number [llength $settle]
        foreach bit $bits {
            if {$bit == $one} {
                set from [expr {($number + 0.25) / $frequency}]
                set to [expr {($number + 0.75) / $frequency}]
                set inside [lmap time $times value $values {
                    expr {$time >= $from && $time <= $to ? $value : [continue]}
                }]
                if {[llength $inside] == 0} {
                    error "no sample of $output between $from and $to"
                }
                lappend peaks [measure::greatest $inside]
            }
            incr number
        }
        if {[llength $peaks] == 0} {
            error "the data never sets $output to 1"
        }
        dict set lowest $output [tcl::mathfunc::min {*}$peaks]
    }
    return $lowest
}

proc load::passes {lowest ones} {
    dict for {output level} $lowest {
        if {$level < [dict get $ones $output]} {
            return 0
        }
    }
    return 1
}

proc load::collect {job place} {
    variable passed
    variable stated
    set number 0
    foreach point [dict get $job points] {
        set path [file join $place point_$number.txt]
        set lowest [lowest_ones [measure::read_table $path] [dict get $::cells [dict get $job cell]]]
        dict set passed [dict get $point wire] [passes $lowest $stated]
        file delete $path
        incr number
    }
}

# probes of one round: evenly inside the grid steps low and high
proc load::probe_steps {low high} {
    variable probes
    set steps {}
    for {set index 1} {$index <= $probes} {incr index} {
        set step [expr {$low + int(round(($high - $low) * $index / double($probes + 1)))}]
        if {$step > $low && $step < $high && $step ni $steps} {
            lappend steps $step
        }
    }
    return $steps
}

# the next bracket: the last passing step below the first failing one
proc load::narrow {low high steps outcomes} {
    foreach step $steps outcome $outcomes {
        if {$outcome} {
            set low $step
        } else {
            return [list $low $step]
        }
    }
    return [list $low $high]
}

# the largest passing wire in fF, at most top; the probes of each round do
# not depend on the number of workers, so neither does the result
proc load::search {cell description corner netlist receiver_description receiver_netlist \
        ones top folder workers} {
    variable resolution
    variable passed
    variable stated $ones
    set high [expr {int(floor($top / $resolution + 1e-9))}]
    set passed [dict create]
    set steps [list 0 $high]
    set low 0
    while {[llength $steps] > 0} {
        set jobs [lmap step $steps {
            job $cell $description $corner $netlist $receiver_description $receiver_netlist \
                [list [point [expr {$step * $resolution}]]]
        }]
        sim::run $jobs $folder $workers load::collect
        set outcomes [lmap step $steps {dict get $passed [expr {$step * $resolution}]}]
        if {$steps eq [list 0 $high]} {
            lassign $outcomes first last
            if {!$first} {
                error "$cell misses its stated 1 on a receiving pcd_buf with no wire"
            }
            if {$last} {
                return [expr {$high * $resolution}]
            }
        } else {
            lassign [narrow $low $high $steps $outcomes] low high
        }
        set steps [probe_steps $low $high]
    }
    return [expr {$low * $resolution}]
}
