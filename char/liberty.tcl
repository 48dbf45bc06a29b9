namespace eval liberty {}

proc liberty::value {number} {
    return [format %.6g $number]
}

proc liberty::row {numbers} {
    return [join [lmap number $numbers {value $number}] ", "]
}

proc liberty::table {indent kind template index_1 index_2 values} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind ($template) \{" "$pad  index_1 (\"[row $index_1]\");"]
    if {$index_2 ne {}} {
        lappend lines "$pad  index_2 (\"[row $index_2]\");"
        set rows {}
        foreach row $values {
            lappend rows "$pad    \"[row $row]\""
        }
        lappend lines "$pad  values ( \\" "[join $rows ", \\\n"] \\" "$pad  );"
    } else {
        lappend lines "$pad  values (\"[row $values]\");"
    }
    lappend lines "$pad\}"
    return [join $lines \n]
}

# a grid of one figure from the point results, rows following transitions
proc liberty::grid {measured columns path} {
    set rows {}
    set row {}
    foreach result $measured {
        lappend row [dict get $result {*}$path]
        if {[llength $row] == $columns} {
            lappend rows $row
            set row {}
        }
    }
    return $rows
}

proc liberty::greatest {grids} {
    if {[llength $grids] == 0} {
        error "no tables to compare"
    }
    set result [lindex $grids 0]
    foreach grid [lrange $grids 1 end] {
        if {[llength $grid] != [llength $result]
                || [lsort -unique [lmap row $grid other $result {expr {[llength $row] - [llength $other]}}]] ne 0} {
            error "tables of unequal shape"
        }
        set merged {}
        foreach row $result other $grid {
            lappend merged [lmap a $row b $other {measure::greatest [list $a $b]}]
        }
        set result $merged
    }
    return $result
}

proc liberty::when {side} {
    set terms {}
    dict for {pin value} $side {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc liberty::sdf_cond {side} {
    set terms {}
    dict for {pin value} $side {
        lappend terms "$pin == 1'b$value"
    }
    return "([join $terms { && }])"
}

proc liberty::timing {related sense side tables template index_1 index_2} {
    set lines [list "      timing () \{" "        related_pin : \"$related\";"]
    if {[dict size $side] > 0} {
        lappend lines "        sdf_cond : \"[sdf_cond $side]\";"
    }
    lappend lines "        timing_sense : $sense;" "        timing_type : combinational;"
    if {[dict size $side] > 0} {
        lappend lines "        when : \"[when $side]\";"
    }
    foreach kind {cell_rise rise_transition cell_fall fall_transition} {
        lappend lines [table 8 $kind $template $index_1 $index_2 [dict get $tables $kind]]
    }
    lappend lines "      \}"
    return [join $lines \n]
}

proc liberty::power {related side tables template index_1 index_2} {
    set lines [list "      internal_power () \{" "        related_pin : \"$related\";"]
    if {[dict size $side] > 0} {
        lappend lines "        when : \"[when $side]\";"
    }
    foreach kind {rise_power fall_power} {
        lappend lines [table 8 $kind $template $index_1 $index_2 [dict get $tables $kind]]
    }
    lappend lines "      \}"
    return [join $lines \n]
}

proc liberty::mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc liberty::input_pin {pin capacitance rise fall transition {extra {}}} {
    set lines [list "    pin ($pin) \{" "      direction : input;" \
        "      capacitance : [value $capacitance];" \
        "      rise_capacitance : [value $rise];" \
        "      fall_capacitance : [value $fall];" \
        "      max_transition : [value $transition];"]
    if {$extra ne {}} {
        lappend lines $extra
    }
    lappend lines "    \}"
    return [join $lines \n]
}

proc liberty::leakage {plan values} {
    set lines [list "    cell_leakage_power : [value [mean $values]];"]
    foreach state [dict get $plan states] value $values {
        lappend lines "    leakage_power () \{" "      value : [value $value];" \
            "      when : \"[when $state]\";" "    \}"
    }
    return [join $lines \n]
}

proc liberty::static_cell {plan results} {
    set cell [dict get $plan cell]
    set index_1 $::static_transitions
    set index_2 $::static_loads
    set columns [llength $index_2]
    set lines [list "  cell ($cell) \{" "    area : [value [dict get $plan area]];"]
    lappend lines [leakage $plan [dict get $results $cell.leakage]]

    # input pins, their charge at one point of every arc from them
    set reference [expr {$::reference_transition * $columns + $::reference_load}]
    foreach pin [dict get $plan inputs] {
        set rises {}
        set falls {}
        foreach arc [dict get $plan arcs] {
            if {[dict get $arc input] ne $pin} {
                continue
            }
            set name "$cell.[dict get $arc output].$pin.[side_name [dict get $arc side]]"
            set point [lindex [dict get $results $name] $reference]
            lappend rises [dict get $point input rise]
            lappend falls [dict get $point input fall]
        }
        set rise [mean $rises]
        set fall [mean $falls]
        lappend lines [input_pin $pin [expr {($rise + $fall) / 2}] $rise $fall [lindex $index_1 end]]
    }

    foreach {output function} [dict get $plan description outputs] {
        lappend lines "    pin ($output) \{" "      direction : output;" \
            "      function : \"$function\";" \
            "      max_capacitance : [value [lindex $index_2 end]];"
        foreach pin [dict get $plan inputs] {
            set groups {}
            foreach arc [dict get $plan arcs] {
                if {[dict get $arc input] eq $pin && [dict get $arc output] eq $output} {
                    set name "$cell.$output.$pin.[side_name [dict get $arc side]]"
                    set measured [dict get $results $name]
                    set tables [dict create \
                        cell_rise [grid $measured $columns {rise delay}] \
                        rise_transition [grid $measured $columns {rise slew}] \
                        cell_fall [grid $measured $columns {fall delay}] \
                        fall_transition [grid $measured $columns {fall slew}] \
                        rise_power [grid $measured $columns {rise energy}] \
                        fall_power [grid $measured $columns {fall energy}]]
                    lappend groups [list $arc $tables]
                }
            }
            if {[llength $groups] == 0} {
                continue
            }
            set timing_side [dict create]
            foreach group $groups {
                lassign $group arc tables
                set side [expr {[llength $groups] > 1 ? [dict get $arc side] : {}}]
                lappend lines [timing $pin [dict get $arc sense] $side $tables delay_7x7 $index_1 $index_2]
            }

            # with several side states, a plain group holds the slowest of them
            if {[llength $groups] > 1} {
                set senses [lsort -unique [lmap group $groups {dict get [lindex $group 0] sense}]]
                set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
                set worst [dict create]
                foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                    dict set worst $kind [greatest [lmap group $groups {dict get [lindex $group 1] $kind}]]
                }
                lappend lines [timing $pin $sense {} $worst delay_7x7 $index_1 $index_2]
            }
            foreach group $groups {
                lassign $group arc tables
                set side [expr {[llength $groups] > 1 ? [dict get $arc side] : {}}]
                lappend lines [power $pin $side $tables power_7x7 $index_1 $index_2]
            }
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return [join $lines \n]
}

# data pins of a clocked cell: the charge while the pin follows the clock, at
# the reference point; mean, rise and fall
proc liberty::data_capacitances {plan results} {
    set cell [dict get $plan cell]
    set points [dict get $plan points]
    set columns [llength [lsort -unique -real [lmap point $points {dict get $point load}]]]
    set reference [expr {$::reference_transition * $columns + $::reference_load}]
    set point [lindex [dict get $results $cell.clocked] $reference]
    set capacitances [dict create]
    foreach cycle [clocked_outputs [dict get $plan description]] {
        set pin [lindex $cycle 0]
        set rise [dict get $point charge $pin rise]
        set fall [dict get $point charge $pin fall]
        dict set capacitances $pin [list [expr {($rise + $fall) / 2}] $rise $fall]
    }
    return $capacitances
}

proc liberty::clocked_cell {plan results} {
    set cell [dict get $plan cell]
    set description [dict get $plan description]
    set clock [dict get $description clock]
    set clockb [dict get $description clockb]
    set points [dict get $plan points]
    set index_1 [lsort -unique -real [lmap point $points {dict get $point transition}]]
    set index_2 [lsort -unique -real [lmap point $points {dict get $point load}]]
    set columns [llength $index_2]
    set measured [dict get $results $cell.clocked]
    set cycles [clocked_outputs $description]
    set lines [list "  cell ($cell) \{" "    area : [value [dict get $plan area]];"]
    lappend lines [leakage $plan [dict get $results $cell.leakage]]

    set reference [expr {$::reference_transition * $columns + $::reference_load}]
    set point [lindex $measured $reference]
    dict for {pin capacitances} [data_capacitances $plan $results] {
        lappend lines [input_pin $pin {*}$capacitances [lindex $index_1 end]]
    }

    # clock pins: charge taken back to no load from the two smallest loads,
    # and the energy of each edge at the smallest load, both data states averaged
    set next [lindex $measured [expr {$reference + 1}]]
    set low [lindex $index_2 $::reference_load]
    set high [lindex $index_2 [expr {$::reference_load + 1}]]
    foreach pin [list $clock $clockb] {
        set charges {}
        foreach direction {rise fall} {
            set values {}
            foreach cycle $cycles {
                set data [lindex $cycle 0]
                set near [dict get $point charge $pin $data $direction]
                set far [dict get $next charge $pin $data $direction]
                lappend values [expr {$near - ($far - $near) * $low / ($high - $low)}]
            }
            lappend charges [mean $values]
        }
        lassign $charges first second
        if {$pin eq $clockb} {
            # clkb falls while clk rises
            lassign [list $second $first] first second
        }
        set energies {}
        foreach direction {rise fall} {
            set row {}
            foreach transition $index_1 {
                set position [expr {[lsearch -real $index_1 $transition] * $columns + $::reference_load}]
                set values {}
                foreach cycle $cycles {
                    lappend values [dict get [lindex $measured $position] energy [lindex $cycle 0] $pin $direction]
                }
                lappend row [mean $values]
            }
            lappend energies $direction $row
        }
        set power [list "      internal_power () \{" \
            [table 8 rise_power clock_power_4 $index_1 {} [dict get $energies rise]] \
            [table 8 fall_power clock_power_4 $index_1 {} [dict get $energies fall]] "      \}"]
        lappend lines [input_pin $pin [expr {($first + $second) / 2}] $first $second \
            [lindex $index_1 end] [join $power \n]]
    }

    foreach {output function} [dict get $description outputs] {
        lappend lines "    pin ($output) \{" "      direction : output;" \
            "      function : \"$function\";" \
            "      max_capacitance : [value [dict get $plan max_capacitance $output]];"
        set data [lindex [lsearch -inline -index 1 $cycles $output] 0]
        foreach pin [list $clock $data] {
            set tables [dict create \
                cell_rise [grid $measured $columns [list $output $pin rise delay]] \
                rise_transition [grid $measured $columns [list $output slew rise]] \
                cell_fall [grid $measured $columns [list $output $pin fall delay]] \
                fall_transition [grid $measured $columns [list $output slew fall]]]
            lappend lines [timing $pin positive_unate {} $tables clock_delay_4x4 $index_1 $index_2]
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return [join $lines \n]
}

proc liberty::templates {clocked static} {
    set lines {}
    if {$static} {
        lappend lines "  lu_table_template (delay_7x7) \{" \
            "    variable_1 : input_net_transition;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 (\"[row $::static_transitions]\");" \
            "    index_2 (\"[row $::static_loads]\");" "  \}" \
            "  power_lut_template (power_7x7) \{" \
            "    variable_1 : input_transition_time;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 (\"[row $::static_transitions]\");" \
            "    index_2 (\"[row $::static_loads]\");" "  \}"
    }
    if {$clocked} {
        set transitions [lmap frequency $::clock_frequencies {clock_transition $frequency}]
        lappend lines "  lu_table_template (clock_delay_4x4) \{" \
            "    variable_1 : input_net_transition;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 (\"[row $transitions]\");" \
            "    index_2 (\"[row $::clocked_loads]\");" "  \}" \
            "  power_lut_template (clock_power_4) \{" \
            "    variable_1 : input_transition_time;" \
            "    index_1 (\"[row $transitions]\");" "  \}"
    }
    return [join $lines \n]
}

proc liberty::library {name corner plans results waveform settings} {
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set clocked 0
    set static 0
    foreach plan $plans {
        if {[dict get $plan description kind] eq "clocked"} {
            set clocked 1
        } else {
            set static 1
        }
    }
    set shape [expr {[llength $waveform] > 2 ? "the input edge of \[models\] waveform" : "a straight ramp"}]
    set header [list \
        "/* generated by tclsh char/char.tcl [dict get $settings config] [dict get $corner name]; do not edit." \
        "   ngspice on the netlists of signoff extract (build/extracted/CELL.spice), kit models" \
        "   mos_[dict get $corner process] of cornerMOSlv.lib, $vdd V, $temp C." \
        "   inputs are driven by $shape whose 20 to 80 % time is the table's transition." \
        "   delays at 50 % of vdd, slews from 20 to 80 %." \
        "   leakage is the power drawn from VDD at each input state (operating point)." \
        "   pin capacitance is the charge that the input source delivers over one edge," \
        "   divided by vdd, at the table's second transition and smallest load."]
    if {$static} {
        lappend header \
            "   static cells: internal power is the energy drawn from VDD over each input edge," \
            "   less leakage, and less the load's C*vdd^2 where the output rises."
    }
    if {$clocked} {
        set receiver $::load::receiver
        set megahertz [format %g [expr {$::load::frequency / 1e6}]]
        lappend header \
            "   clocked cells: the data pair moves with CLK (the true pin in one cycle, the" \
            "   complement in the next), CLKB is vdd - CLK, and the data-pin arcs are the same" \
            "   runs as the CLK arcs, timed from the data pin's own crossing." \
            "   the internal power of CLK and CLKB is the energy that the clk and clkb sources" \
            "   deliver over each of their edges (a negative figure is energy taken back)," \
            "   with the smallest load on every output, averaged over both data states. rise" \
            "   plus fall of CLK and CLKB is the net energy per cycle. VDD feeds only the wells." \
            "   CLK's capacitance is taken back to no load from the two smallest loads." \
            "   max_capacitance of a clocked output is the largest wire to VSS, the same on every" \
            "   output, with which each output drives a receiving $receiver and keeps its 1 within the" \
            "   stated swing of its \[\[cell\]\] levels, at [dict get $settings load_corner] with a $megahertz MHz" \
            "   sinusoidal clock and the inputs from a $receiver, plus this library's capacitance of" \
            "   the receiver's pin."
    }
    lappend header " */"
    set lines [concat $header [list \
        "library ($name) \{" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0.006;" \
        "  default_input_pin_cap : 0.006;" \
        "  default_output_pin_cap : 0;" \
        "  default_max_transition : [value [expr {$clocked ? [clock_transition [lindex $::clock_frequencies end]] : [lindex $::static_transitions end]}]];" \
        "  input_threshold_pct_fall : 50;" \
        "  input_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  slew_derate_from_library : 1;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  nom_process : 1;" \
        "  nom_temperature : $temp;" \
        "  nom_voltage : $vdd;" \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    temperature : $temp;" \
        "    voltage : $vdd;" \
        "  \}" \
        "  default_operating_conditions : $name;" \
        [templates $clocked $static]]]
    foreach plan $plans {
        if {[dict get $plan description kind] eq "clocked"} {
            lappend lines [clocked_cell $plan $results]
        } else {
            lappend lines [static_cell $plan $results]
        }
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}
