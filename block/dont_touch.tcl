# the power clocks and the base-0 data must never pass through a rail-powered
# cell, so their nets are fixed before any repair step; instances are left
# free, since global_connect skips dont_touch instances and leaves their rails open
foreach net [get_nets {clk clkb a0 a0_n a1 a1_n y0 y0_n y1 y1_n a2 a2_n b2 b2_n y2 y2_n d0_* d1_* d2_*}] {
  set_dont_touch $net
}

# the placer removes buffers, so the static chains' nets are fixed too, to
# keep the kit cells in the rows
foreach net [get_nets {s0 s1 u0 u1 t0 t1}] {
  set_dont_touch $net
}
