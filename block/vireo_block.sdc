# clk and clkb are power clocks, not timing clocks, so no clock is defined;
# the static chains are combinational from s0, s1 to t0, t1
set_max_delay 5.0 -from [get_ports {s0 s1}] -to [get_ports {t0 t1}]
