pcd_buf arcs and data-pin capacitances at index_1 = 4.0967 ns, index_2 = 0.005 pF
* models, temperature, vdd and the pcd_buf cell are supplied by the sign-off tool.
* benches/arcs_pcd_buf.py reads arcs_pcd_buf.raw from the run folder and the Liberty.

* full clock edge of 10 ns (50 MHz), whose 20 to 80 % time is 4.0967 ns
.param edge=10n
.param load=5f

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* clock phase, 0 to 1 along each edge
* cycle 1 rises at 5 ns and falls at 35 ns, cycle 2 rises at 55 ns and falls at 85 ns.
vphase phase 0 pwl(0 0 5n 0 {5n+edge} 1 35n 1 {35n+edge} 0
+ 55n 0 {55n+edge} 1 85n 1 {85n+edge} 0)

* raised-cosine power clocks
bclk clk 0 v = {vdd}/2*(1-cos(pi*v(phase)))
bclkb clkb 0 v = {vdd}-v(clk)

* base-0 data, A in cycle 1 and A_N in cycle 2
* the selection changes at 50 ns, where clk is held at 0.
ba a_source 0 v = time < 50n ? v(clk) : 0
ban a_n_source 0 v = time < 50n ? 0 : v(clk)

* sense sources for the data-pin charge
* The Liberty takes pin capacitance at the smallest load (1 fF) and this bench at
* 5 fF. The output coupling that differs between the two is well inside the bar.
vsense_a a_source a 0
vsense_a_n a_n_source a_n 0

x1 a a_n clk clkb y y_n vdd vss pcd_buf
cy y vss {load}
cyn y_n vss {load}

.tran 2p 100n 0 2p

.control
set num_threads=1
set filetype=binary
run
write arcs_pcd_buf.raw v(vdd) v(clk) v(clkb) v(a) v(a_n) v(y) v(y_n) i(vsense_a) i(vsense_a_n)
.endc

.end
