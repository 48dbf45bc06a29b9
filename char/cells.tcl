# cells the characteriser knows: output functions in Liberty syntax, the
# LEF that gives the area, and for clocked cells the power-clock pins

set kit_lef $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

set cells [dict create]

dict set cells pcd_buf {
    kind clocked
    outputs {Y "(A&CLK)" Y_N "(A_N&CLK)"}
    clock CLK
    clockb CLKB
    pairs {{A A_N}}
    lef lef/pcd_buf.lef
}

dict set cells sg13g2_inv_1 [list kind static outputs {Y "!A"} lef $kit_lef]
dict set cells sg13g2_buf_1 [list kind static outputs {X "A"} lef $kit_lef]
dict set cells sg13g2_nand2_1 [list kind static outputs {Y "!(A&B)"} lef $kit_lef]
dict set cells sg13g2_xor2_1 [list kind static outputs {X "(A^B)"} lef $kit_lef]
