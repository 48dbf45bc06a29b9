# columns of the left half, outside in: clk 0.42 | MPYN, MNYN gates 0.705 | Y_N 0.99 |
# A pin 1.92 | P 2.37 | MPA, MNP gates 2.625 | clkb 2.88 at the centre, shared by both halves.
# the right half is the mirror image with A_N, Y and P_N.

namespace eval pcd_buf {
    namespace path ::template
    variable width 5.76
    variable mirror 0

    # device widths in um: MPA, MNP, MNY, MPY and their complements
    variable wpa 1.2
    variable wnp 0.3
    variable wny 0.4
    variable wpy 0.15

    # bottoms of the device rows
    variable outer_n 0.48
    variable inner_n 0.71
    variable row_p 2.10
}

proc pcd_buf::x {value} {
    variable width
    variable mirror
    return [expr {$mirror ? $width - $value : $value}]
}

proc pcd_buf::box {layer x1 y1 x2 y2} {
    set a [x $x1]
    set b [x $x2]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

proc pcd_buf::pinbox {name index x1 y1 x2 y2 class} {
    set a [x $x1]
    set b [x $x2]
    pin $name $index m1 [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2 $class signal
}

# the devices, straps and input of one half, mirrored for the complement
proc pcd_buf::half {input input_index output output_index} {
    variable wpa
    variable wnp
    variable wny
    variable wpy
    variable outer_n
    variable inner_n
    variable row_p

    set outer_top [expr {$outer_n + $wny}]
    set inner_top [expr {$inner_n + $wnp}]
    set output_top [expr {$row_p + $wpy}]
    set input_top [expr {$row_p + $wpa}]

    # MNYN and MPYN between clk and the output; a channel narrower than a
    # contact gets wider diffusion under its source and drain
    box ndiff 0.27 $outer_n 1.14 $outer_top
    box pdiff 0.27 $row_p 1.14 $output_top
    set pad_top [expr {max($output_top, $row_p + 0.30)}]
    box pdiff 0.27 $row_p 0.57 $pad_top
    box pdiff 0.84 $row_p 1.14 $pad_top
    foreach column {0.42 0.99} {
        contacts ndc [x $column] $outer_n $outer_top
        contacts pdc [x $column] $row_p $pad_top
    }

    # MNP and MPA between the base-1 node and clkb
    box ndiff 2.22 $inner_n 2.88 $inner_top
    box pdiff 2.22 $row_p 2.88 $input_top
    foreach column {2.37 2.88} {
        contacts ndc [x $column] $inner_n $inner_top
        contacts pdc [x $column] $row_p $input_top
    }

    # clk strap from the n row to its track
    set low [lindex [reach $outer_n $outer_top] 0]
    box m1 0.34 $low 0.50 [::template::track CLK]
    via1 [x 0.42] [::template::track CLK]

    # output strap, the pin only where it runs between the clock bands
    lassign [reach $row_p $pad_top] - high
    box m1 0.91 $low 1.07 $high
    pinbox $output $output_index 0.91 1.15 1.07 $high output

    # base-1 node strap
    set low [lindex [reach $inner_n $inner_top] 0]
    set high [lindex [reach $row_p $input_top] 1]
    box m1 2.29 $low 2.45 $high

    # clkb strap at the centre
    box m1 2.80 $low 2.96 $high

    # input gates of MPYN and MPA, joined under the p row
    box poly 0.64 1.88 0.77 [expr {$output_top + 0.18}]
    box poly 2.56 1.88 2.69 [expr {$input_top + 0.18}]
    box poly 0.64 1.88 2.69 2.01
    polycontact [x 1.75] 2.03 x
    box m1 1.775 1.86 2.065 2.60
    pinbox $input $input_index 1.775 1.86 2.065 2.60 input
}

proc pcd_buf::draw {} {
    variable width
    variable mirror
    variable wnp
    variable wny
    variable outer_n
    variable inner_n
    frame $width {3 4} 7

    foreach mirror {0 1} input {A A_N} output {Y_N Y} {
        half $input [expr {$mirror + 1}] $output [expr {6 - $mirror}]
    }
    set mirror 0
    via1 2.88 [::template::track CLKB]

    set outer_end [expr {$outer_n + $wny + 0.18}]
    set inner_end [expr {$inner_n + $wnp + 0.18}]

    # P_N reaches MNYN and MNP, dipping away from the A line between them,
    # and crosses to its strap over the top of MNPN's gate
    rect poly 0.64 [expr {$outer_n - 0.18}] 0.77 1.63
    rect poly 0.64 1.50 1.34 1.63
    rect poly 1.21 1.28 1.34 1.63
    rect poly 1.21 1.28 2.69 1.41
    rect poly 2.56 [expr {$inner_n - 0.18}] 2.69 1.70
    rect poly 2.56 1.57 3.68 1.70
    polycontact 3.53 1.55

    # P reaches MNPN and MNY under the foot of MNP's gate
    rect poly 3.07 0.22 3.20 $inner_end
    rect poly 4.99 0.22 5.12 $outer_end
    rect poly 2.05 0.22 5.12 0.35
    polycontact 2.20 0.48 x
    rect m1 2.29 0.40 2.45 1.00
}
