# the power clocks enter on Metal2 at the bottom edge
set_io_pin_constraint -pin_names {clk clkb} -region bottom:*

# the static chains' pins sit among the data pins, so that the placer puts the
# kit cells in the rows of the pcd_buf chains
set right [ord::dbu_to_microns [[[ord::get_db_block] getDieArea] xMax]]
foreach {input output y} {a0 y0 60.48 s0 t0 62.16 a0_n y0_n 63.84 a1 y1 64.68 s1 t1 66.36 a1_n y1_n 68.04} {
  place_pin -pin_name $input -layer Metal3 -location [list 0 $y] -pin_size {0.72 0.2} -force_to_die_boundary
  place_pin -pin_name $output -layer Metal3 -location [list $right $y] -pin_size {0.72 0.2} -force_to_die_boundary
}

# pcd_and2's inputs and outputs well below the chains', so that its wiring
# stays out of their rows
foreach {pin side y} {a2 left 40.32 a2_n left 42.00 b2 left 43.68 b2_n left 45.36 y2 right 40.32 y2_n right 43.68} {
  set x [expr {$side eq "left" ? 0 : $right}]
  place_pin -pin_name $pin -layer Metal3 -location [list $x $y] -pin_size {0.72 0.2} -force_to_die_boundary
}
