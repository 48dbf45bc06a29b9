sinusoids into a series RC, into a capacitor and into a second source
* 1 MHz, two settling cycles, then one data period of eight cycles, 1000 steps a cycle

* series RC: Va = 1 V, R = 1 k, C = 100 p
vrc rc_top 0 sin(0 1 1e6)
rrc rc_top rc_mid 1k
crc rc_mid 0 100p

* capacitor of 1 p from vdd/2 (1 - cos), vdd = 1.2 V
vcap cap 0 sin(0.6 0.6 1e6 0 0 -90)
ccap cap 0 1p

* a 1 V source driving a 0.5 V source in phase through 1 k
vstrong strong 0 sin(0 1 1e6)
vweak weak 0 sin(0 0.5 1e6)
rlink strong weak 1k

.control
set num_threads=1
set filetype=binary
tran 1n 10u 0 1n
let power_rc = -v(rc_top)*i(vrc)
let power_cap = -v(cap)*i(vcap)
let power_strong = -v(strong)*i(vstrong)
let power_weak = -v(weak)*i(vweak)
meas tran integ_rc integ power_rc from=2u to=10u
meas tran integ_cap integ power_cap from=2u to=10u
meas tran integ_strong integ power_strong from=2u to=10u
meas tran integ_weak integ power_weak from=2u to=10u
write sources.raw v(rc_top) i(vrc) v(cap) i(vcap) v(strong) i(vstrong) v(weak) i(vweak)
quit
.endc

.end
