Routed block
============

block/vireo_block.v is the library's block. It holds two chains of eight
pcd_buf, each fed by a dual-rail pair at block pins (a0 and a0_n, a1 and
a1_n) and ending at block pins (y0 and y0_n, y1 and y1_n), with every Y and
Y_N driving the next cell's A and A_N. pcd_and2 (gate2) takes A from a2 and
a2_n through one pcd_buf and B from b2 and b2_n through two, and its Y and
Y_N drive a further pcd_buf whose outputs are the block pins y2 and y2_n.
Two static chains of two sg13g2_buf_1 (s0 to t0, s1 to t1) share the rows
with the clocked cells, so that kit cells and clocked cells are placed side
by side. The remaining row cells (pcd_fa, ifc_stl and sfa_1) join the block
as each is drawn.

``make block`` places and routes the block through OpenROAD-flow-scripts with
the ihp-sg13g2 platform and the project's LEF, Liberty and GDS, from a clean
folder under build/block/. signoff's routed check reads 6_final.odb and
6_final.gds there and runs DRC and LVS of the whole block, with every row cell
as now drawn.

Power clocks
------------

clk and clkb enter at Metal2 block pins on the bottom edge and are routed to
the Metal2 clock tracks of every clocked cell. They must never pass through a
rail-powered cell, because a kit buffer on a power clock draws the clock's
charge from VDD and returns none of it. The flow therefore keeps every
repair step off them:

====================  ==========================================================
setting               value
====================  ==========================================================
DONT_BUFFER_PORTS     1, so buffer_ports is never called
set_dont_touch        clk, clkb and every base-0 data net (a0, a0_n, a1, a1_n,
                      a2, a2_n, b2, b2_n, d0_*, d1_*, d2_*, y0, y0_n, y1,
                      y1_n, y2, y2_n), before floorplan repair
                      (block/dont_touch.tcl)
SDC                   no clock is defined (block/vireo_block.sdc)
====================  ==========================================================

The base-0 data nets also carry a non-default rule (block/spacing.tcl,
PRE_GLOBAL_ROUTE_TCL) that keeps their wires 0.6 µm from any other wire on
Metal2 to Metal5, almost three times the minimum spacing. A base-0 rail
floats at 0 for the whole evaluation half-cycle while its partner rises
with clk, so whatever it couples to lifts the 0 ("Routed chain" below).

Only nets are fixed, because global_connect skips dont_touch instances and
would leave their rails open. The static chains' nets are fixed too, since
the placer's buffer removal otherwise takes the four sg13g2_buf_1 out.

After the flow, ``make block`` runs block/netlist_check.py on the final
netlist. It requires the instances of block/vireo_block.v with the same
masters and nothing else but fill cells, and requires clk to reach only CLK
pins and clkb only CLKB pins. A fault in signoff/vireo.toml (clkb_buffer)
patches block/dont_touch.tcl so that an sg13g2_buf_1 drives every CLKB pin
from clkb, rebuilds the block and runs ``make block``, which must fail with
``clkb reaches pin A of clkb_buffer``. The buffered block routes with no
violation and passes signoff's routed check (``signoff run
signoff/vireo.toml --only routed`` in a scratch copy of commit 9ea9cc3 with
the patch applied, 2026-12-23, before the spacing rule below), so the
netlist check is what catches it.

Floorplan
---------

==================  ===============================================================
item                value
==================  ===============================================================
die                 141.12 × 142.38 µm
core                from (20.16, 22.68) to (120.96, 120.96) µm, on the
                    routing grid and on whole rows from the die's origin;
                    26 rows of 3.78 µm cover 100.80 × 98.28 µm
track grid          0.48 µm in x and 0.42 µm in y on Metal1 to Metal5
                    (block/tracks.tcl), layer adjustment 0.3 (block/fastroute.tcl)
data, static pins   Metal3 on the left and right edges, y = 60.48 to 75.60 µm,
                    the static chains' pins among the chains' data pins and
                    pcd_and2's above them (block/io.tcl)
power               the platform's grid, with its ring on TopMetal1 and TopMetal2
fill                sg13g2_fill_1 and sg13g2_fill_2, no decap cells
place density       0.65
==================  ===============================================================

The core is far larger than the cells need (16 pcd_buf of 21.77 µm² and four
sg13g2_buf_1 take 3.8 % of the rows), because the platform's power ring wants
a core of 100 µm or more, 20 µm inside the die. ``make block GRID=platform``
runs the same block on the platform's own track grid, in
build/block/platform/ (doc/ci_budget.rst compares the two grids).

Results
-------

The figures below are printed by ``make block`` (block/wire_report.py, from
6_final.def) in ``make test`` of 2026-12-23 in the work tree, the run that
also gave the routed chain's figures below. The detailed router ended with
0 violations (46, 31, 37, 16, 16, 7, 4, 4, 0 per iteration), and signoff's
routed check passed.

=================  ===========
figure             value
=================  ===========
die area           20,092.67 µm²
row area           9,906.62 µm²
instances          16 pcd_buf, 4 sg13g2_buf_1, 2,630 fill cells
=================  ===========

Routed length in µm, by layer:

=========  ========  ======  ======
layer      all nets  clk     clkb
=========  ========  ======  ======
Metal1     0         0       0
Metal2     212.56    79.32   67.74
Metal3     788.79    1.92    10.56
Metal4     84.33     5.88    11.76
Metal5     104.64    0       0
total      1,190.31  87.12   90.06
=========  ========  ======  ======

TopMetal1 and TopMetal2 carry no signal. The length is the centreline length
of the routed segments. The cells' own clock tracks (5.52 µm in each
pcd_buf) are not counted. block/wire_report.py fails when its sum for any
layer, or its total, lies more than 1 µm from the last wire-length report
of the detailed router (212, 788, 84, 104 and 1,190 µm in this run), which
truncates to whole micrometres. The nets between chained cells are 3.07 to
15.84 µm long, and the four output nets from the last cells to their pins
68.16 to 79.98 µm.

Routed chain
------------

``make block`` also extracts the routed block with Magic (block/extract.tcl),
flat, with the capacitance and coupling of every wire and no resistance,
into build/block/cell/vireo_block.spice. The dummy poly of the fill cells is
erased before extraction, because each piece is a floating node that leaves
ngspice a singular matrix. The signoff bench block_chain
(benches/block_chain.py) drives that netlist at both corners and at 1, 5, 50
and 200 MHz. a0 and a0_n carry the stream 0 1 0 0 1 1 0 1 from ideal
sources moving with clk, a1 and a1_n its complement, and s0 and s1 the
stream and its complement at static levels. Each output pair drives a
further pcd_buf on its own clock pair, and the block's own clock sources are
measured over the eight cycles after two settling cycles.

The bench reads the output pairs (y0, y0_n and y1, y1_n, the eighth cell of
each chain) and every rail between chained cells. Magic names a rail after
one of its pins, so the bench takes the value that a rail carries from the
stream (the rail that is higher in the cycles where the stream is 1 carries
it) and reads its highest 0 and lowest 1 over all 28 of them. A miss is a
cycle in which an output pair's 0 reaches vdd/2, its 1 falls to vdd/2 or its
0 exceeds its 1. Figures from the signoff run of ``make test`` of 2026-12-23
in the work tree, in V:

=========  =====  =============  =============  =============  =============  =======
corner     MHz    inner rails,   inner rails,   outputs,       outputs,       misses
                  highest 0      lowest 1       highest 0      lowest 1       of 16
=========  =====  =============  =============  =============  =============  =======
typical    1      0.530          1.200          0.668          1.200          12
typical    5      0.511          1.200          0.661          1.200          12
typical    50     0.502          1.200          0.636          1.199          8
typical    200    0.540          1.176          0.650          1.134          12
slow       1      0.520          1.080          0.631          1.080          12
slow       5      0.505          1.080          0.633          1.080          12
slow       50     0.500          1.073          0.625          1.073          12
slow       200    0.503          0.689          0.562          0.683          4
=========  =====  =============  =============  =============  =============  =======

The routed block loses the data at its outputs at every point. Inside the
chains the data is kept, but the highest 0 of the first seven routed stages
(0.500 to 0.540 V) lies above the 0.490 V that the eight-stage chain reaches
without routing (chain_pcd) and above the stated 0.48 V. At slow and
200 MHz the 1 also falls, to 0.69 V, where the unrouted chain holds
1.056 V. Rows block_chain_misses, block_chain_high0, block_chain_inner_high0
and block_chain_drop1 stand open in signoff/pending.

The outputs fail through coupling. In the extraction each output carries 6.0
to 7.0 fF, of which 1.0 to 1.9 fF couples to the other chain's outputs,
which carry the complement. y0, y0_n and y1_n also couple 1.4 to 2.6 fF to
the static chains' wires (t0, t1). The first routing, without the spacing rule, ran y0 beside y0_n
to the pins with 9.8 fF between them out of 14.6 fF (4.4 fF of 10.9 fF in
OpenRCX's extraction of the same block). In ``signoff sim`` of block_chain
on that block (commit 9ea9cc3) it lifted the 0 of y0 to 0.93 V at 1 MHz
(typical) and, from 5 MHz, held the 1 of y0 below 0.85 V, because the
rising rail had to charge its partner too. The spacing rule removed the coupling within
each pair and brought the 1 back to vdd up to 50 MHz. Put on the block's
input and output nets alone, the rule routed in 7 s of detailed routing
against 38 s, but the chains lost the data inside, with a rail between
cells at 1.09 V where it should be 0 (typical, 1 MHz, ``signoff sim`` of
block_chain on that routing, 2026-12-23). Spacings of 1.0 µm did not
route: with hard spacing the router stopped at 34 violations after
16 iterations, and with the rule also on the static nets it stood at 54
after five, and both runs were stopped.

On the platform's track grid (``make block GRID=platform`` and ``signoff
sim`` of block_chain with ``-D grid=platform``, 2026-12-23) the same block
routes in 13 s of detailed routing, its routed check passes, and its levels
differ: the outputs miss no cycle at typical up to 50 MHz and at slow and
1 MHz, but 4 at typical and 200 MHz and 4 to 12 at the slow corner from
5 MHz, and a rail between cells reaches a 0 of 0.75
to 0.83 V at every point. What the chain keeps depends on where the router
puts each wire, and the cells' track grid stays the block's grid.

A pcd output therefore cannot drive a long route beside moving wires.
The block's outputs need their receiver next to the last cell, which
ifc_stl will be once drawn, or a shield of the rails, before the block can
carry data to its pins.

The bench's clock energy of the whole block, per cycle, with .meas integ
and numpy agreeing within 0.86 % at every point:

=========  =====  ==========  ===========  ================
corner     MHz    net, fJ     per cell,    zero recovery,
                              fJ           per cell, fJ
=========  =====  ==========  ===========  ================
typical    1      27.6        1.73         32.3
typical    50     59.0        3.69         31.3
typical    200    90.9        5.68         30.8
slow       1      27.0        1.69         26.2
slow       200    86.7        5.42         23.5
=========  =====  ==========  ===========  ================

Per cell, the routed block draws 2.9 times the net energy of the single
driven cell of energy_pcd_buf at 1 MHz (0.593 fJ, typical) and about 1.5
times its zero-recovery energy (20.8 fJ). The block's figure includes the
routing and the first stages driven from ideal sources, so the two are not
the same measurement. The clock wiring adds 8.3 fF to clk in Magic's
extraction (28.4 fF on the net less 16 × 1.25 fF inside the cells) and
7.7 fF in OpenRCX's, and the output nets carry 6.0 to 7.0 fF in Magic's and
6.3 to 7.3 fF in OpenRCX's.
