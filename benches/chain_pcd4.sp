pcd_buf chain, levels after each of three stages, each loaded by a further pcd_buf
* models, temperature, vdd and the pcd_buf cell are supplied by the sign-off tool.
* benches/chain_pcd.py reads chain_pcd.raw from the run folder and prints the levels.

.param freq=50e6
.param settle=2
.param cycles=8

* supplies and power clocks
vvdd vdd 0 {vdd}
vvss vss 0 0
bclk clk 0 v = {vdd}/2*(1-cos(2*pi*freq*time))
bclkb clkb 0 v = {vdd}-v(clk)

* cycle count, negative while settling
bcycle cycle 0 v = freq*time-settle

* data, one bit per cycle, 0 1 0 0 1 1 0 1 repeated
* the measured cycles start on the third bit, so they see 0 0 1 1 0 1 0 1.
* each bit changes in the last thousandth of a cycle, where clk is below 20 uV,
* so the ideal inputs stay clean.
vdata d 0 pwl(0 0 {0.999/freq} 0 {1/freq} 1 {1.999/freq} 1 {2/freq} 0
+ {3.999/freq} 0 {4/freq} 1 {5.999/freq} 1 {6/freq} 0 {6.999/freq} 0 {7/freq} 1
+ {7.999/freq} 1 {8/freq} 0) r=0

* ideal base-0 input pair
ba a1 0 v = v(d)*v(clk)
ban an1 0 v = (1-v(d))*v(clk)

* measured stages
xs1 a1 an1 clk clkb a2 an2 vdd vss pcd_buf
xs2 a2 an2 clk clkb a3 an3 vdd vss pcd_buf
xs3 a3 an3 clk clkb a4 an4 vdd vss pcd_buf

* load of stage 3, its own outputs left open
xs4 a4 an4 clk clkb a5 an5 vdd vss pcd_buf

* 0 rail after stage 1 in the evaluation half of measured cycle 2, where d = 1
.meas tran high0_1_cycle2 max v(an2) from={(settle+2.25)/freq} to={(settle+2.75)/freq}

* 1 rail after stage 1 where clk falls through vdd/4 in the same cycle
.meas tran return1_1_cycle2 find v(a2) when v(clk)={vdd/4} fall=1 td={(settle+2.5)/freq}

.tran {1/(400*freq)} {(settle+cycles)/freq} 0 {1/(400*freq)}

* the control block quits, because ngspice -b would otherwise run the .tran
* line a second time after it
.control
set num_threads=1
set filetype=binary
run
write chain_pcd.raw v(vdd) v(clk) v(clkb) i(bclk) i(bclkb) v(cycle) v(d) v(a1) v(an1) v(a2) v(an2) v(a3) v(an3) v(a4) v(an4)
quit
.endc

.end
