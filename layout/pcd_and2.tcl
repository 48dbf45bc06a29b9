# p row, left to right: clk 0.41 | MPYNA | Y_N 0.98 | MPYNB | clk 1.55 || B pin 1.92 ||
# clkb 2.29 | MPB | P 2.86 | MPA | clkb 3.43 || P_N 4.00 | MPBN, MPAN | clkb 4.82 ||
# A_N pin 5.28 || clk 5.82 | MPYA, MPYB | Y 6.70, and clk 7.27 on the n row only.
# MNYN and MNY mirror about the cell centre, MNP and MNPN about clkb 3.43.
# the A and B_N pins sit under the inner clk columns, which stop at the p row.

namespace eval pcd_and2 {
    namespace path ::template
    variable width 7.68

    # device widths in um; one finger fits up to 1.2 in the p row, 0.5 for wnp
    # and 0.8 for wny
    variable wpp 1.2
    variable wps 1.2
    variable wnp 0.15
    variable wny 0.6
    variable wpys 0.15
    variable wpyn 0.15

    # bottoms of the device rows
    variable outer_n 0.48
    variable inner_n 0.71
    variable row_p 2.10

    # poly levels below the p row, bottom edges: the inputs whose gates sit
    # either side of a diffusion break, the inputs that pass under them, the
    # P_N crossing over MNP's drain, and the line under the n rows
    variable level_near 1.90
    variable level_far 1.59
    variable level_cross 1.28
    variable level_under 0.22
}

# diffusion through contact columns, returning the top of the contacted
# diffusion; a channel narrower than a contact gets wider diffusion at each column
proc pcd_and2::chain {diffusion contact bottom channel columns} {
    set top [expr {$bottom + $channel}]
    rect $diffusion [expr {[lindex $columns 0] - 0.15}] $bottom [expr {[lindex $columns end] + 0.15}] $top
    set pad_top [expr {max($top, $bottom + 0.30)}]
    foreach column $columns {
        rect $diffusion [expr {$column - 0.15}] $bottom [expr {$column + 0.15}] $pad_top
        contacts $contact $column $bottom $pad_top
    }
    return $pad_top
}

proc pcd_and2::gate {x y1 y2} {
    rect poly [expr {$x - 0.065}] $y1 [expr {$x + 0.065}] $y2
}

proc pcd_and2::strap {x y1 y2} {
    rect m1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
}

proc pcd_and2::draw {} {
    variable width
    variable wpp
    variable wps
    variable wnp
    variable wny
    variable wpys
    variable wpyn
    variable outer_n
    variable inner_n
    variable row_p
    variable level_near
    variable level_far
    variable level_cross
    variable level_under
    frame $width {5 6} 9
    set clk [track CLK]
    set clkb [track CLKB]

    # p row
    set yn_pad [chain pdiff pdc $row_p $wpyn {0.41 0.98 1.55}]
    set p_pad [chain pdiff pdc $row_p $wpp {2.29 2.86 3.43}]
    set pn_pad [chain pdiff pdc $row_p $wps {4.00 4.82}]
    set y_pad [chain pdiff pdc $row_p $wpys {5.82 6.70}]
    lassign [reach $row_p $yn_pad] yn_low yn_high
    set p_high [lindex [reach $row_p $p_pad] 1]
    set pn_high [lindex [reach $row_p $pn_pad] 1]
    lassign [reach $row_p $y_pad] y_low y_high

    # n rows
    set outer_pad [chain ndiff ndc $outer_n $wny {0.41 0.98}]
    chain ndiff ndc $outer_n $wny {6.70 7.27}
    set inner_pad [chain ndiff ndc $inner_n $wnp {2.29 2.86}]
    chain ndiff ndc $inner_n $wnp {4.00 4.57}
    set outer_low [lindex [reach $outer_n $outer_pad] 0]
    lassign [reach $inner_n $inner_pad] inner_low inner_high

    # clk straps: the edge columns from the n rows, the inner ones from the p row
    strap 0.41 $outer_low $clk
    strap 7.27 $outer_low $clk
    strap 1.55 $yn_low $clk
    strap 5.82 $y_low $clk
    foreach column {0.41 1.55 5.82 7.27} {
        via1 $column $clk
    }

    # clkb straps down to their track, MNPN's source joined to the last one
    strap 2.29 $inner_low $p_high
    strap 3.43 $clkb $p_high
    strap 4.82 $clkb $pn_high
    rect m1 4.49 [expr {min($inner_low, $clkb - 0.145)}] 4.90 [expr {max($inner_high, $clkb + 0.145)}]
    foreach column {2.29 3.43 4.82} {
        via1 $column $clkb
    }

    # outputs, the pin only where they run between the clock bands
    strap 0.98 $outer_low $yn_high
    pin Y_N 8 m1 0.90 1.15 1.06 $yn_high output signal
    strap 6.70 $outer_low $y_high
    pin Y 7 m1 6.62 1.15 6.78 $y_high output signal

    # base-1 nodes
    strap 2.86 0.40 $p_high
    strap 4.00 $inner_low $pn_high

    # inputs
    set gate_yn [expr {$row_p + $wpyn + 0.18}]
    set gate_p [expr {$row_p + $wpp + 0.18}]
    set gate_pn [expr {$row_p + $wps + 0.18}]
    set gate_y [expr {$row_p + $wpys + 0.18}]
    set near_top [expr {$level_near + 0.13}]
    set far_top [expr {$level_far + 0.13}]

    # A from MPYNA to MPA under B. It leaves MPYNA at the upper level to clear
    # MNYN's gate at wide wny, and its pin covers one crossing only, to keep
    # its coupling into Y_N low.
    gate 0.695 $level_near $gate_yn
    rect poly 0.63 $level_near 1.02 $near_top
    rect poly 0.89 $level_far 1.02 $near_top
    rect poly 0.89 $level_far 3.21 $far_top
    gate 3.145 $level_far $gate_p
    polycontact 1.44 1.57
    rect m1 1.36 1.44 1.60 1.83
    pin A 1 m1 1.36 1.44 1.60 1.83 input signal

    # B across the break between the output and the p-logic
    gate 1.265 $level_near $gate_yn
    gate 2.575 $level_near $gate_p
    rect poly 1.20 $level_near 2.64 $near_top
    polycontact 1.92 2.05
    rect m1 1.84 1.53 2.00 2.67
    pin B 3 m1 1.84 1.53 2.00 2.67 input signal

    # A_N across the break between the p-logic and the output
    gate 4.565 $level_near $gate_pn
    gate 6.105 $level_near $gate_y
    rect poly 4.50 $level_near 6.17 $near_top
    polycontact 5.28 2.05
    rect m1 5.20 1.15 5.36 2.67
    pin A_N 2 m1 5.20 1.15 5.36 2.67 input signal

    # B_N from MPBN to MPYB under A_N
    gate 4.255 $level_far $gate_pn
    gate 6.415 $level_far $gate_y
    rect poly 4.19 $level_far 6.48 $far_top
    polycontact 5.76 1.57
    rect m1 5.68 1.15 5.84 1.83
    pin B_N 4 m1 5.68 1.15 5.84 1.83 input signal

    # P_N crosses over MNP's drain into its gate, runs through it to the
    # line under the n rows and on to MNYN
    polycontact 3.86 1.44 x
    rect poly 2.51 $level_cross 3.80 [expr {$level_cross + 0.13}]
    gate 2.575 $level_under [expr {$level_cross + 0.13}]
    rect poly 0.63 $level_under 2.64 [expr {$level_under + 0.13}]
    gate 0.695 $level_under [expr {$outer_n + $wny + 0.18}]

    # P runs under the n rows to MNPN and MNY
    polycontact 3.00 0.48 x
    rect poly 2.85 $level_under 7.05 [expr {$level_under + 0.13}]
    gate 4.285 $level_under [expr {$inner_n + $wnp + 0.18}]
    gate 6.985 $level_under [expr {$outer_n + $wny + 0.18}]
}
