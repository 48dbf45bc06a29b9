# pcd_buf: true half on the left, complement half mirrored on the right
# columns of the left half, outside in: clkb 0.33 | MNP, MPA gates 0.585 | P 0.84 |
# free 1.35 | clk 1.86 | MNY, MPY gates 2.115 | Y 2.37 | centre 2.88
# nmos row: MNP 0.48..0.98, MNY 0.48..1.43; pmos row: MPA 2.10..3.30, MPY 2.80..3.30
# ports: A A_N CLK CLKB Y Y_N VDD VSS

namespace eval pcd_buf {
    namespace path ::template
    variable width 5.76
    variable mirror 0
}

# x of the current half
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

# everything that the two halves share, mirrored for the complement,
# with the names and port indices of that half's input and output
proc pcd_buf::half {input input_index output output_index} {
    # diffusion: MNP and MPA on clkb at 0.33, drains P at 0.84
    box ndiff 0.18 0.48 0.99 0.98
    box pdiff 0.18 2.10 0.99 3.30
    foreach column {0.33 0.84} {
        contacts ndc [x $column] 0.48 0.98
        contacts pdc [x $column] 2.10 3.30
    }
    # MNY and MPY on clk at 1.86, drains Y at 2.37
    box ndiff 1.71 0.48 2.52 1.43
    box pdiff 1.71 2.80 2.52 3.30
    foreach column {1.86 2.37} {
        contacts ndc [x $column] 0.48 1.43
        contacts pdc [x $column] 2.80 3.30
    }

    # straps: clkb, P, clk, Y
    foreach column {0.33 0.84 1.86 2.37} {
        box m1 [expr {$column - 0.08}] 0.43 [expr {$column + 0.08}] 3.35
    }
    pinbox $output $output_index 2.29 0.43 2.45 3.35 output
    via1 [x 0.33] [::template::track CLKB] x
    via1 [x 1.86] [::template::track CLK]

    # MNP gate, brought under the P strap to the free column (cross-coupled input)
    box poly 0.52 0.30 0.65 1.18
    box poly 0.52 1.05 1.35 1.18
    polycontact [x 1.35] 1.10

    # MNY gate, joined to the P strap
    box poly 2.05 0.30 2.18 1.63
    box poly 0.84 1.50 2.18 1.63
    polycontact [x 0.84] 1.55

    # MPA gate, brought out to the input pin in the free column
    box poly 0.52 1.90 0.65 3.48
    box poly 0.52 1.90 1.415 2.03
    box poly 1.285 1.90 1.415 2.75
    polycontact [x 1.35] 2.60
    box m1 1.27 1.63 1.52 3.38
    pinbox $input $input_index 1.27 1.63 1.52 3.38 input
}

proc pcd_buf::draw {} {
    variable width
    variable mirror
    frame $width {3 4} 7

    foreach mirror {0 1} input {A A_N} output {Y Y_N} {
        half $input [expr {$mirror + 1}] $output [expr {$mirror + 5}]
    }
    set mirror 0

    # P and P_N leave their straps on the upper track and land on the lower one
    # at the other half's free column. P crosses over P_N in metal3 at the
    # centre, and its stubs at both ends balance its coupling to clk and clkb
    # against P_N's, which a chain of cells turns into an offset.
    set upper 2.53
    set lower 1.30
    via1 0.84 $upper
    wire2 $upper 0.33 2.37
    via2 2.37 $upper
    rect m3 2.27 1.815 2.47 2.635
    rect m3 2.27 1.815 3.49 2.015
    rect m3 3.29 1.195 3.49 2.015
    via2 3.39 $lower
    wire2 $lower 3.39 4.70
    via1 4.41 $lower

    via1 4.92 $upper
    wire2 $upper 2.88 4.92
    rect m2 2.78 1.20 2.98 2.63
    wire2 $lower 1.35 2.88
    via1 1.35 $lower

    # MPY and MPYN gates cross at the centre: Y_N in poly to its strap,
    # Y in poly to a contact in the centre column and metal1 to its strap
    rect poly 2.05 2.06 2.18 3.48
    rect poly 2.05 2.06 3.54 2.19
    polycontact 3.39 2.11
    rect poly 3.58 2.45 3.71 3.48
    rect poly 2.73 2.45 3.71 2.58
    polycontact 2.88 2.52 x
    rect m1 2.29 2.44 3.01 2.60
}
