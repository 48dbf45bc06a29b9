# the power clocks enter on Metal2 at the bottom edge
set_io_pin_constraint -pin_names {clk clkb} -region bottom:*
set_io_pin_constraint -pin_names {a0 a0_n a1 a1_n s0 s1} -region left:*
set_io_pin_constraint -pin_names {y0 y0_n y1 y1_n t0 t1} -region right:*
