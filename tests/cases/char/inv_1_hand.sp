sg13g2_inv_1 by hand, cell_fall and rise_transition at 0.0186 ns and 0.3 pF
.lib cornerMOSlv.lib mos_tt
.include sg13g2_inv_1.spice
.temp 25

.param vdd=1.2
* 20 to 80 % time of the input, and its full 0 to 100 % ramp
.param transition=0.0186n
.param ramp={transition/0.6}
.param load=0.3p

vvdd vdd 0 {vdd}
vvss vss 0 0

* input rises at 1 ns and falls at 6 ns
va a 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 6n {vdd} {6n+ramp} 0)

x1 y a vdd vss sg13g2_inv_1
cload y 0 {load}

.meas tran cell_fall trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran cell_rise trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
.meas tran fall_transition trig v(y) val={0.8*vdd} fall=1 targ v(y) val={0.2*vdd} fall=1
.meas tran rise_transition trig v(y) val={0.2*vdd} rise=1 targ v(y) val={0.8*vdd} rise=1

.tran 0.5p 11n 0 0.5p

.control
set num_threads=1
run
* quit here, or batch mode runs the analysis a second time for the .meas lines
quit
.endc

.end
