namespace eval measure {}

# waveform table written by ngspice's wrdata with wr_singlescale and wr_vecnames
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lindex $lines 0]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        error "$path: no vector names on the first line"
    }
    set columns [lrepeat [llength $names] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            error "$path:$number: [llength $line] values for [llength $names] vectors"
        }
        set index 0
        foreach value $line {
            if {![number $value]} {
                error "$path:$number: not a number: $value"
            }
            lset columns $index [linsert [lindex $columns $index] end $value]
            incr index
        }
    }
    if {$number < 3} {
        error "$path: fewer than two time points"
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table [string tolower $name] $column
    }
    return $table
}

# a finite number as ngspice prints it (never nan or inf)
proc measure::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc measure::vector {table name} {
    set name [string tolower $name]
    if {![dict exists $table $name]} {
        error "no vector $name"
    }
    return [dict get $table $name]
}

# first time in the window at which the signal passes level in the
# given direction, by linear interpolation between time points
proc measure::crossing {times values level edge from to} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not $edge"
    }
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {} && $time >= $from && $previous_time <= $to} {
            if {$edge eq "rise"} {
                set passed [expr {$previous_value < $level && $value >= $level}]
            } else {
                set passed [expr {$previous_value > $level && $value <= $level}]
            }
            if {$passed} {
                set at [expr {$previous_time + ($level - $previous_value) \
                    * ($time - $previous_time) / ($value - $previous_value)}]
                if {$at >= $from && $at <= $to} {
                    return $at
                }
            }
        }
        set previous_time $time
        set previous_value $value
    }
    error "no $edge crossing of $level between $from and $to"
}

# 20 to 80 % time (thresholds as fractions of the swing)
proc measure::slew {times values swing lower upper edge from to} {
    set low [expr {$lower * $swing}]
    set high [expr {$upper * $swing}]
    if {$edge eq "rise"} {
        set first [crossing $times $values $low rise $from $to]
        set last [crossing $times $values $high rise $first $to]
    } else {
        set first [crossing $times $values $high fall $from $to]
        set last [crossing $times $values $low fall $first $to]
    }
    return [expr {$last - $first}]
}

proc measure::sample {times values at} {
    if {$at < [lindex $times 0]} {
        error "time $at is before the waveform's start"
    }
    set previous_time {}
    foreach time $times value $values {
        if {$time >= $at} {
            if {$previous_time eq {} || $time == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) \
                * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {$at - $previous_time <= 1e-9 * abs($at)} {
        return $previous_value
    }
    error "time $at is past the waveform's end"
}

# trapezoidal integral over the window, the ends interpolated
proc measure::integral {times values from to} {
    if {$from >= $to} {
        error "empty window $from to $to"
    }
    # the last time point may fall short of the stop time by rounding
    set last [lindex $times end]
    if {$to > $last && $to - $last <= 1e-6 * abs($to)} {
        set to $last
    }
    if {$from < [lindex $times 0] || $to > $last} {
        error "window $from to $to is outside the waveform"
    }
    set points [list [list $from [sample $times $values $from]]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend points [list $time $value]
        }
    }
    lappend points [list $to [sample $times $values $to]]
    set sum 0.0
    set previous {}
    foreach point $points {
        if {$previous ne {}} {
            lassign $previous time0 value0
            lassign $point time1 value1
            set sum [expr {$sum + ($time1 - $time0) * ($value0 + $value1) / 2.0}]
        }
        set previous $point
    }
    return $sum
}

# energy delivered by a source: the integral of -v * i (ngspice's branch
# current flows into the source's positive node)
proc measure::energy {times voltages currents from to} {
    set power {}
    foreach voltage $voltages current $currents {
        lappend power [expr {-$voltage * $current}]
    }
    return [integral $times $power $from $to]
}

proc measure::greatest {values} {
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    foreach value $values {
        if {![number $value]} {
            error "not a number: $value"
        }
    }
    set result [lindex $values 0]
    foreach value $values {
        if {$value > $result} {
            set result $value
        }
    }
    return $result
}
