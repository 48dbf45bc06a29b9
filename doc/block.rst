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

The core is far larger than the cells need (20 pcd_buf of 21.77 µm², one
pcd_and2 of 29.03 µm² and four sg13g2_buf_1 take 5.0 % of the rows), because
the platform's power ring wants a core of 100 µm or more, 20 µm inside the
die. The configured core lies on whole rows, so the floorplan builds exactly
it. Its lower edge had been given at 20.16 µm, which the floorplan moved to
22.68 µm (IFP-0028). In a scratch copy of commit 1ac8d87 with the core on
whole rows, the block routed the same, violation for violation, and gave the
same inner highest 0 at typical and 1 MHz (0.530 V).
``make block GRID=platform`` runs the same block on the platform's own track
grid, in build/block/platform/ (doc/ci_budget.rst compares the two grids).

Results
-------

The figures below are printed by ``make block`` (block/wire_report.py, from
6_final.def) in ``make test`` of 2026-12-23 in the work tree at the commit
that brought pcd_and2 into the block, the run that also gave the routed
chain's figures below. The detailed router ended with 0 violations after
12 iterations (69, 51, 44, 34, 23, 20, 14, 14, 6, 2, 2, 0), and signoff's
routed check passed (188 devices match in LVS, no DRC violation).

=================  ===========
figure             value
=================  ===========
die area           20,092.67 µm²
row area           9,906.62 µm²
instances          20 pcd_buf, 1 pcd_and2, 4 sg13g2_buf_1, 2,600 fill cells
=================  ===========

Routed length in µm, by layer:

=========  ========  ======  ======
layer      all nets  clk     clkb
=========  ========  ======  ======
Metal1     0         0       0
Metal2     231.13    84.72   60.18
Metal3     1,187.19  26.40   26.40
Metal4     118.02    15.66   25.20
Metal5     117.48    0       0
total      1,653.82  126.78  111.78
=========  ========  ======  ======

TopMetal1 and TopMetal2 carry no signal. The length is the centreline length
of the routed segments. The cells' own clock tracks (5.52 µm in each
pcd_buf, 7.44 µm in pcd_and2) are not counted. block/wire_report.py fails
when its sum for any layer, or its total, lies more than 1 µm from the last
wire-length report of the detailed router, which truncates to whole
micrometres. The nets between chained cells are 3.07 to 22.56 µm long, the
six output nets from the last cells to their pins 82.02 to 107.46 µm, and
pcd_and2's input nets from the pins 27.06 to 34.62 µm.

pcd_and2's pins first sat above the chains' on the left and right edges, and
the placer put its cells beside the start of the chains. With the pins at
y = 40.32 to 45.36 µm the placer puts pcd_and2, its three drivers and its
load in rows of their own, below the chains. Both placements routed with no
violation and passed the routed check.

Routed chain
------------

``make block`` also extracts the routed block with Magic (block/extract.tcl),
flat, with the capacitance and coupling of every wire and no resistance,
into build/block/cell/vireo_block.spice. The dummy poly of the fill cells is
erased before extraction, because each piece is a floating node that leaves
ngspice a singular matrix. The signoff bench block_chain
(benches/block_chain.py) drives that netlist at both corners and at 1, 5, 50
and 200 MHz, with the block's ports connected by the names of the
extraction's subcircuit line. a0 and a0_n carry the stream 0 1 0 0 1 1 0 1
from ideal sources moving with clk, a1 and a1_n its complement, a2, a2_n
and b2, b2_n the stream on both of pcd_and2's inputs, so that its path
carries the stream too, and s0 and s1 the stream and its complement at
static levels. Each output pair drives a further pcd_buf on its own clock
pair, and the block's own clock sources are measured over the eight cycles
after two settling cycles.

The bench reads the output pairs (y0, y0_n and y1, y1_n, the eighth cell of
each chain, and y2, y2_n, the pcd_buf after pcd_and2) and every rail between
clocked cells. Magic names a rail after one of its pins, so the bench takes
the value that a rail carries from the stream (the rail that is higher in
the cycles where the stream is 1 carries it) and reads its highest 0 and
lowest 1 over all 36 of them. A miss is a cycle in which an output pair's 0
reaches vdd/2, its 1 falls to vdd/2 or its 0 exceeds its 1. Figures from the
signoff run of the same ``make test``, in V:

=========  =====  ==========  ==========  ==========  ==========  ==========  ==========  =======
corner     MHz    inner       inner       y0, y1      y0, y1      y2          y2          misses
                  highest 0   lowest 1    highest 0   lowest 1    highest 0   lowest 1    of 24
=========  =====  ==========  ==========  ==========  ==========  ==========  ==========  =======
typical    1      0.805       1.200       0.843       1.200       0.470       1.200       8
typical    5      0.836       1.200       0.833       0.814       0.448       1.200       8
typical    50     0.850       1.198       0.848       0.416       0.436       1.199       8
typical    200    0.953       0.901       0.904       0.364       0.456       1.105       8
slow       1      0.791       1.080       0.842       0.664       0.436       1.080       8
slow       5      0.812       1.080       0.938       0.431       0.413       1.080       8
slow       50     0.885       0.780       0.898       0.352       0.408       1.059       8
slow       200    0.953       0.446       0.813       0.322       0.380       0.637       8
=========  =====  ==========  ==========  ==========  ==========  ==========  ==========  =======

pcd_and2's path keeps its data at every point, with a highest 0 of 0.38 to
0.47 V at its block outputs y2 and y2_n, inside the stated 0.48 V, after
96 and 107 µm of wire. Its 1 falls to 0.64 V at slow and 200 MHz. The two
pcd_buf chains lose it: their outputs miss in 8 of the 24 measured
output-pair cycles at every point, and rails inside them reach a 0 of 0.79
to 0.95 V. Rows block_chain_misses, block_chain_high0,
block_chain_inner_high0 and block_chain_drop1 stand open in signoff/pending.

The bench also holds the load of every base-0 net to the max_capacitance
of the output that drives it (row block_chain_load). An output net's load is
the sum of its capacitors in the extraction, less the driving pcd_buf's own
wiring on Y or Y_N (0.32 and 0.33 fF), plus the Liberty capacitance of the
receiving pcd_buf's pin. Magic's names do not tell an inner net's driver
from its receiver, so each inner net is bounded by its whole capacitance
plus pcd_buf's larger input pin, against pcd_buf's smaller max_capacitance.
pcd_and2 has no Liberty yet, so its nets are held to pcd_buf's figures.
Figures from the signoff run of ``make test`` that added the row
(2026-12-23), in fF:

=========  ======  ======  ======  ======  ======  ======  ===========  =======
corner     y0      y0_n    y1      y1_n    y2      y2_n    inner bound  worst
=========  ======  ======  ======  ======  ======  ======  ===========  =======
typical    10.43   9.43    10.90   8.72    9.86    9.74    6.04         98.4 %
slow       10.36   9.36    10.83   8.65    9.79    9.67    5.97         98.4 %
=========  ======  ======  ======  ======  ======  ======  ===========  =======

Every net is under its limit, and y1, driven by Y of the eighth cell of
chain 1 through 3.53 fF of coupling to t1, comes within 1.7 % of it.

The cause inside the chains is not traced. In this routing d0_6, from the
sixth cell of chain 0 to the seventh, runs 2.88 µm of Metal2 horizontally at
y = 57.96 µm, 0.22 µm from the CLK track of the cells in its row, and the
extraction gives it 0.87 fF to clk out of 1.92 fF. The spacing rule of
block/spacing.tcl keeps the base-0 wires 0.6 µm from other wires but not
from the cells' own pins. The 36 rails between cells carry 0.23 to 1.01 fF
to clk, though, and pcd_and2's own Y and Y_N carry 0.77 and 1.01 fF while
its path keeps the data, so the coupling to clk alone does not say which
rails fail. Before pcd_and2 joined the block, the same chains routed
differently and kept their data inside (highest 0 0.500 to 0.540 V at the
same eight points, ``make test`` of commit 1ac8d87). Where the router puts
each wire decides what the chain keeps.

The outputs also fail through coupling. In the routing before pcd_and2 each
output carried 6.0 to 7.0 fF, of which 1.0 to 1.9 fF coupled to the other
chain's outputs, which carry the complement, and y0, y0_n and y1_n 1.4 to
2.6 fF to the static chains' wires (t0, t1). The first routing, without the
spacing rule, ran y0 beside y0_n to the pins with 9.8 fF between them out of
14.6 fF (4.4 fF of 10.9 fF in OpenRCX's extraction of the same block). In
``signoff sim`` of block_chain on that block (commit 9ea9cc3) it lifted the
0 of y0 to 0.93 V at 1 MHz (typical) and, from 5 MHz, held the 1 of y0 below
0.85 V, because the rising rail had to charge its partner too. The spacing
rule removed the coupling within each pair and brought the 1 back to vdd up
to 50 MHz. Put on the block's input and output nets alone, the rule routed
in 7 s of detailed routing against 38 s, but the chains lost the data
inside, with a rail between cells at 1.09 V where it should be 0 (typical,
1 MHz, ``signoff sim`` of block_chain on that routing, 2026-12-23). Spacings
of 1.0 µm did not route: with hard spacing the router stopped at 34
violations after 16 iterations, and with the rule also on the static nets it
stood at 54 after five, and both runs were stopped.

On the platform's track grid (``make block GRID=platform``, ``signoff run
signoff/vireo.toml --only routed -D grid=platform`` and ``signoff sim`` of
block_chain with ``-D grid=platform`` at typical and 1 MHz, 2026-12-23, with
pcd_and2) the block routes with 0 violations after seven iterations (107,
59, 65, 18, 12, 3, 0) and 1,626.29 µm of wire, its routed check passes, and
at that point the highest 0 is 0.625 V inside, 0.586 V on y0 and y1 and
0.708 V on y2.

A pcd output therefore cannot drive a long route beside moving wires. The block's
outputs need their receiver next to the last cell, which ifc_stl will be
once drawn, or a shield of the rails, before the block can carry data to its
pins.

The bench's clock energy of the whole block, per cycle, with .meas integ
and numpy agreeing within 1.2 % at every point:

=========  =====  ==========  ===========  ================
corner     MHz    net, fJ     per cell,    zero recovery,
                              fJ           per cell, fJ
=========  =====  ==========  ===========  ================
typical    1      35.0        1.67         33.5
typical    50     73.5        3.50         32.6
typical    200    110.5       5.26         31.9
slow       1      33.5        1.59         26.9
slow       200    105.7       5.03         24.7
=========  =====  ==========  ===========  ================

A cell here is one of the 21 clocked cells. Per cell, the routed block draws
2.8 times the net energy of the single driven pcd_buf of energy_pcd_buf at
1 MHz (0.593 fJ, typical) and about 1.6 times its zero-recovery energy
(20.8 fJ). The block's figure includes the routing, the first stages driven
from ideal sources and a pcd_and2 whose chains have lost data, so the two
are not the same measurement.
