pcd_buf energy per cycle from the clock sources over whole 8-cycle data periods
* models, temperature, vdd and the pcd_buf cell are supplied by the sign-off tool.
* benches/energy_pcd_buf.py reads energy_pcd_buf_FREQ.raw and run.log from the run folder.

.param freq=50e6
.param table_load=1f

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* power clocks, vdd/2 (1 - cos), one pair for each measured cell and one for the drivers
vclk clk 0 sin({vdd/2} {vdd/2} {freq} 0 0 -90)
vclkb clkb 0 sin({vdd/2} {vdd/2} {freq} 0 0 90)
vclk_table clk_table 0 sin({vdd/2} {vdd/2} {freq} 0 0 -90)
vclkb_table clkb_table 0 sin({vdd/2} {vdd/2} {freq} 0 0 90)
vclk_driven clk_driven 0 sin({vdd/2} {vdd/2} {freq} 0 0 -90)
vclkb_driven clkb_driven 0 sin({vdd/2} {vdd/2} {freq} 0 0 90)
vclk_drive clk_drive 0 sin({vdd/2} {vdd/2} {freq} 0 0 -90)
vclkb_drive clkb_drive 0 sin({vdd/2} {vdd/2} {freq} 0 0 90)

* data stream, one bit per cycle, 0 1 0 0 1 1 0 1 repeated, and the
* alternating bits of the table point. Bits change in the last thousandth of a
* cycle, where clk is below 20 uV.
vstream stream 0 pwl(0 0 {0.999/freq} 0 {1/freq} 1 {1.999/freq} 1 {2/freq} 0
+ {3.999/freq} 0 {4/freq} 1 {5.999/freq} 1 {6/freq} 0 {6.999/freq} 0 {7/freq} 1
+ {7.999/freq} 1 {8/freq} 0) r=0
valternate alternate 0 pwl(0 1 {0.999/freq} 1 {1/freq} 0 {1.999/freq} 0 {2/freq} 1) r=0

* stream: ideal pair, driver, measured cell, receiver
bstream_a stream_a 0 v = v(stream)*v(clk_drive)
bstream_a_n stream_a_n 0 v = (1-v(stream))*v(clk_drive)
xdriver stream_a stream_a_n clk_drive clkb_drive a a_n vdd vss pcd_buf
xdut a a_n clk clkb y y_n vdd vss pcd_buf
xreceiver y y_n clk_drive clkb_drive receiver_y receiver_y_n vdd vss pcd_buf

* table point: inputs moving with CLK as the characteriser drives them, table_load on each output
btable_a table_a 0 v = v(alternate)*v(clk_table)
btable_a_n table_a_n 0 v = (1-v(alternate))*v(clk_table)
xtable table_a table_a_n clk_table clkb_table table_y table_y_n vdd vss pcd_buf
ctable_y table_y vss {table_load}
ctable_y_n table_y_n vss {table_load}

* the same point with the inputs from a driver pcd_buf
bdriven_a driven_source_a 0 v = v(alternate)*v(clk_drive)
bdriven_a_n driven_source_a_n 0 v = (1-v(alternate))*v(clk_drive)
xdriven_driver driven_source_a driven_source_a_n clk_drive clkb_drive driven_a driven_a_n vdd vss pcd_buf
xdriven driven_a driven_a_n clk_driven clkb_driven driven_y driven_y_n vdd vss pcd_buf
cdriven_y driven_y vss {table_load}
cdriven_y_n driven_y_n vss {table_load}

.control
set num_threads=1
set filetype=binary
* two settling cycles, then one whole data period of eight cycles. The power
* of each source is a vector of the plot, because a B-source node holding it
* would be solved only to vntol, near its own size.
foreach freq 1e6 5e6 10e6 50e6 200e6
  alterparam freq = $freq
  reset
  let step = 1/(1000*$freq)
  let start = 2/$freq
  let stop = 10/$freq
  tran $&step $&stop 0 $&step
  foreach source clk clkb clk_table clkb_table clk_driven clkb_driven
    set name = "integ_{$source}_{$freq}"
    let power = -v($source)*i(v$source)
    meas tran $name integ power from=$&start to=$&stop
  end
  set rawfile = "energy_pcd_buf_{$freq}.raw"
  write $rawfile v(vdd) v(clk) v(clkb) i(vclk) i(vclkb) v(clk_table) v(clkb_table) i(vclk_table) i(vclkb_table) v(clk_driven) v(clkb_driven) i(vclk_driven) i(vclkb_driven) v(stream) v(a) v(a_n) v(y) v(y_n)
end
quit
.endc

.end
