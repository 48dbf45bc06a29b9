Characterisation
================

The Liberty and Verilog views of the library are written by the project's
characteriser, char/char.tcl, from ngspice runs on the netlists that
``signoff extract`` writes (build/extracted/CELL.spice). The same
characteriser runs on the kit's sg13g2_inv_1, sg13g2_buf_1, sg13g2_nand2_1
and sg13g2_xor2_1, extracted from the kit's own layout, so that signoff's
reference check can hold its method to the kit's tables. Those files,
lib/kitref_*.lib, are the kit-cell side of every later comparison.

::

    tclsh char/char.tcl CONFIG CORNER OUTPUT -workers N
    tclsh char/verilog.tcl build/lib/vireo_typ_1p20V_25C.lib build/verilog

``make char`` runs both configurations at both corners with one worker per
core and writes build/lib/ and build/verilog/. ``make views`` copies them into
lib/ and verilog/.

Method
------

The characteriser reads the corners, the cell list and the input edge from
the signoff configuration that it is given (signoff/vireo.toml or
signoff/kitref.toml, with their locked limits). Each job is one arc of one
cell at one corner. It writes one deck, and ngspice runs every table point
of the arc in that session (alterparam, reset and tran in a control loop),
writing each point's vectors to a file that the characteriser measures. Jobs
run in a pool, one ngspice process with one thread in its own folder per
worker. The models are the kit's cornerMOSlv.lib sections mos_tt and mos_ss,
read through the kit's .spiceinit.

=====================  ============================================  ============================================
item                   static cells (kit reference)                  clocked cells (pcd)
=====================  ============================================  ============================================
transition index       0.0186 to 2.5074 ns, the kit's 7 points       1.0242, 4.0967, 40.967, 204.83 ns
load index             0.001, 0.008, 0.0234 to 0.3 pF, 8 points      0.001, 0.005, 0.015, 0.04 pF
input edge             straight ramp                                 ``[models] waveform``: the rising half of a
                                                                     cosine in 16 steps
stimulus               one input rises and falls, side inputs held   the data pair moves with CLK, A in one cycle
                       at each state that makes the output follow    and A_N in the next, CLKB is vdd − CLK
delay, slew            50 % of vdd, 20 to 80 %                       50 % of vdd, 20 to 80 %
internal power         energy from VDD over each input edge, less    energy that the clk and clkb sources deliver
                       leakage and the load's C·vdd² where the       over each of their edges, smallest load,
                       output rises                                  both data states averaged
pin capacitance        charge from the input's source over each      the same, CLK's taken back to no load from
                       edge over vdd, second transition, smallest    the two smallest loads
                       load
leakage                power from VDD at each input state            power from VDD at the base state and at
                                                                     both evaluation states
max_capacitance        the last load index                           the load search below, at most the last
                                                                     load index
=====================  ============================================  ============================================

A transition index of a clocked cell is the 20 to 80 % time of a sinusoidal
power clock, (acos(−0.6) − acos(0.6))/π/(2f), at 200, 50, 5 and 1 MHz, so
the largest is also the cells' max_transition. Every input edge is the
configuration's waveform scaled until its own 20 to 80 % time equals the
index, which is how signoff drives the same edge. Where a pin pair has
several side states (sg13g2_xor2_1), each state gets a timing group with
``when`` and the plain group holds the slowest of them.

pcd_buf's function is Y = (A&CLK) and Y_N = (A_N&CLK), with arcs from CLK and
from the data pin. A data pin moves only with CLK, so each data arc is the
same run as the CLK arc, timed from the data pin's own 50 % crossing. CLKB
carries its capacitance and internal power and has no arc. The rise plus
fall internal power of CLK and CLKB is the net energy per cycle from both
clock sources, and a negative entry is energy that a source takes back. Each
source's energy is integrated over its edge alone, because the stimulus holds
every clock level for one edge length between edges and a sinusoidal power
clock has no such holds. Counted over the whole window, the holds added
0.032 fJ per cycle at 204.83 ns (typ), 63 % of the figure.

A clocked output's max_capacitance is the largest load that it drives with
its 1 within the stated swing (the lowest 1 of the cell's levels in
signoff/vireo.toml) at the slow corner and 200 MHz. The characteriser
searches for it on the extracted cell in a chain that a flow would build.
An ideal base-0 pair moving with a sinusoidal clk feeds a pcd_buf, which
drives the cell. Each output of the cell carries the same wire to VSS and a
receiving pcd_buf, which drives a further one. A run is eleven cycles (two
settling, then the data 0 0 1 1 1 0 1 0 0) at 400 steps a cycle, and it
passes when every output's lowest peak of its 1 meets the stated 1. The
search walks a grid of 0.01 fF from no wire to the last load index. It runs
the two ends, then eight probes a round inside the bracket, until the bracket
is one step wide, so the result does not depend on the number of workers.
The Liberty gives each output the passing wire plus its own capacitance of
the receiver's pin on that output. Both corners' files take the wire of the
slow corner, so the search runs at the slow corner in either run.

The kit's template has seven loads. With them, signoff's arcs check found
sg13g2_nand2_1's B to Y rising delay and slew at the slow corner 10.8 % and
10.0 % off ngspice between table points (0.95 ns, 12.2 fF), where delay
bends with load. A load of 0.008 pF was added, and every item passed.

Results
-------

From ``make char`` and ``signoff run`` of 2026-12-23 (the committed lib/
files, and the CI runs of doc/ci_budget.rst). Before the max_capacitance
search, both corners of both configurations were characterised with one, two
and eight workers, and every run gave identical files. With the search, the
files built with two, six and eight workers were identical (signoff's
rebuilt check in the CI runs of commit 0bfece8), and one worker was not run.

==================================================  ==================  ====================
pcd_buf                                             typ_1p20V_25C       slow_1p08V_125C
==================================================  ==================  ====================
CLK to Y delay, rise and fall (4.0967 ns, 5 fF)     0.639, 0.406 ns     1.125, 1.326 ns
Y rise transition (4.0967 ns, 5 fF)                 4.11 ns             4.13 ns
capacitance of A, A_N                               2.33, 2.27 fF       2.26, 2.20 fF
capacitance of CLK, CLKB                            3.77, 7.37 fF       3.82, 7.34 fF
clock energy per cycle, 200, 50, 5, 1 MHz           0.518, 0.236,       0.686, 0.333,
                                                    0.072, 0.051 fJ     0.084, −0.031 fJ
leakage from VDD, base and evaluation               0.011, 0.303 pW     53.5, 503.9 pW
max_capacitance of Y, Y_N                           11.08, 11.02 fF     11.01, 10.95 fF
==================================================  ==================  ====================

Both max_capacitance figures are 8.75 fF of wire, the largest step that the
search passed at slow_1p08V_125C, plus each corner's capacitance of A and
A_N.

The clock energy is taken with 1 fF on each output. At the slow corner and
1 MHz the clocks take back slightly more than they deliver, because VDD's
well leakage over a 1 µs cycle exceeds the cell's own clock energy.

The delays hold for inputs that follow CLK, as the characteriser drives
them. In a pcd_buf chain the output of the second and later cells crosses
vdd/2 later, by tens of ns at 1 MHz, because it waits for the
cell's p-logic stage to decide, so a chain is not timed from the Liberty.
No bench times a chain yet: the plan's compare bench, which times the adder
path, is pending (plan:bench:compare). In a probe of 2026-12-23 on the
extracted eight-cell chain of benches/chain_pcd.sp, not kept, the latest
rising vdd/2 crossing of a 1 after CLK's was, in ns:

=======  ==========  ===========  ==============  ==============
clk      first cell  first cell   cells 2 to 8    cells 2 to 8
         typ         slow         typ             slow
=======  ==========  ===========  ==============  ==============
1 MHz    0.22        0.82         52.9 to 81.7    60.9 to 95.2
5 MHz    0.22        1.33         12.1 to 18.4    14.4 to 22.1
50 MHz   0.37        0.79         1.53 to 2.35    1.90 to 2.92
200 MHz  0.22        0.36         0.48 to 0.76    0.60 to 0.98
=======  ==========  ===========  ==============  ==============

The first cell, driven by ideal inputs and loaded by the second, is within
0.02 ns of the tables read linearly between 1 and 5 fF at the A pin's
capacitance at 50 and 200 MHz, and 0.03 to 0.16 ns below them at 1 and
5 MHz. The later cells are later at every clock of the sweep.

=========================================  =====================================================
check                                      result
=========================================  =====================================================
signoff logic, vireo                       pass at both corners, with pcd_buf's legal
                                           expression, vectors and stated swing
signoff liberty, vireo                     pass: OpenSTA and Yosys read both files, pins, area,
                                           senses and arcs agree, specify delays in range
signoff arcs, vireo                        pass: A, CLK and CLKB capacitance, leakage, falling
                                           slews of Y and falling delays at 15 fF; open: the
                                           falling delays of Y at 1 and 5 fF, 11.6 to 21.2 %
                                           below the tables (see below); the rest is noted as
                                           not simulated
benches/arcs_pcd_buf (spec row             pass: 0 misses at both corners over the 16 timing
pcd_buf_arcs)                              values of Y and Y_N (worst 0.10 %, 1.26 ps) and the
                                           A and A_N capacitances (ratios 0.999 to 1.000), at
                                           4.0967 ns and 5 fF
benches/load_pcd_buf (rows                 pass: at max_capacitance the 1 of Y and Y_N is
pcd_buf_load_drop1, _high0, _misses,       within 30.0 mV of vdd at slow and 200 MHz (4.6 mV at
_over)                                     typ), the loaded pair's highest 0 is at most 0.40 V,
                                           and the receiver keeps the data at every point with a
                                           highest 0 of at most 0.43 V; at 1.1 times the limit
                                           the 1 falls by 38.8 mV (slow, 200 MHz)
signoff reference, kitref                  median error 2.55 % (typ) and 2.03 % (slow) of 2,240
                                           entries; sg13g2_inv_1 furthest at 6.08 % and 4.37 %
signoff logic, liberty, arcs, kitref       pass
tests/test_inv_hand.py                     cell_fall and rise_transition of sg13g2_inv_1 at
                                           0.0186 ns and 0.3 pF against a hand-written deck:
                                           −0.09 % and 0.0 %
=========================================  =====================================================

signoff's arcs check compares a clocked output only at loads up to its
max_capacitance, so it now takes the falling arcs of Y at 1 and 5 fF. It
drives each falling edge after a rising edge of about 0.12 ns, which a
sinusoidal power clock never has, and a pcd_buf's falling delay depends on
how fast its clock rose. In an ngspice probe of the extracted cell at the
slow corner with 5 fF and a falling edge of 4.097 ns, Y fell in 1.327 ns
after a rise at the same transition, as the tables are taken, and in
1.189 ns after a 0.12 ns rise, against the table's 1.326 ns. The items stand
in signoff/pending with a 'tool:' reason, and benches/arcs_pcd_buf, whose
edges are those of a power clock, stands in for them at 4.0967 ns and 5 fF.

Without a stated swing, signoff's logic check fails pcd_buf at both corners:
the losing output reaches 0.228 V (typ) and 0.179 V (slow) in a 5.4 ns step,
above 10 % of vdd. pcd_buf's levels in signoff/vireo.toml state the swing of
the extracted chain at the slow corner (doc/chain_study.rst). When the same
levels also drive A and A_N, the logic check still passes, but the arcs
differ from the tables, which are characterised with rail-to-rail inputs, so
the inputs are driven rail to rail.
