Clock energy
============

The energy of a power-clocked cell is the net energy that its clk and clkb
sources deliver per cycle. benches/energy_pcd_buf.sp measures it on the
netlist that ``signoff extract`` writes, as a signoff bench at both corners,
and benches/energy_pcd_buf.py integrates the same run's raw waveform again
with numpy (benches/energy.py) and compares the Liberty with it. The rows
pcd_buf_energy_agree and pcd_buf_energy_liberty of the locked limits judge
the two comparisons.

Bench
-----

Three pcd_buf cells are measured in every run, each on its own pair of ideal
sinusoidal clock sources, vdd/2 (1 − cos 2πft) and its complement, with the
corner's vdd as peak. The drivers and the receiver share a fourth pair, so
their energy is in no measured figure.

===========  ===========================================  ======================  ===========================
cell         inputs                                        load on Y and Y_N       data
===========  ===========================================  ======================  ===========================
xdut         a pcd_buf driven by an ideal base-0 pair      a further pcd_buf       0 1 0 0 1 1 0 1, repeated
xtable       ideal base-0 pair moving with CLK, as the     1 fF, the Liberty's     A and A_N alternately
             characteriser drives them                     smallest load
xdriven      a pcd_buf driven by an ideal base-0 pair      1 fF                    A and A_N alternately
===========  ===========================================  ======================  ===========================

One ngspice session runs the sweep of 1, 5, 10, 50 and 200 MHz (alterparam
and reset). Each run covers two settling cycles and one data period of eight
cycles, and .meas integ takes each source's power, −v·i as a vector of the
plot, over that period. A B-source node holding the power was tried first and
is not used, because ngspice solves such a node only to vntol (1 µV), which is
near the size of the power itself. The time step is 1/1000 of a cycle. .meas
integ applies Simpson's rules wherever three steps are equal, and with 400
steps a cycle it differed from the trapezoidal integral of the same samples by
5.3 % on clkb at 1 MHz (typ), while the trapezoidal figure moved by 0.2 %
between 400 and 4,000 steps.

The post script measures the clock period from the raw file, and refuses a
window that does not start on a cycle boundary after at least two settling
cycles or does not hold whole periods of eight cycles (design review R12). A
source's current is positive into its + node, so the delivered energy is
∫ −v·i dt and a source that takes energy back gives a negative figure. The
zero-recovery figure is vdd·∫ max(−i, 0) dt, what a driver fed from the rail
draws when it recovers nothing. agree_pct is the worst distance of a .meas
figure from the numpy figure, per source and per cell, over the sweep.
liberty_pct is the distance of xtable's energy at 50 MHz, whose clock
transition is the table's 4.0967 ns, from the rise plus fall internal_power
of CLK and CLKB at that index. The bench prints the same distance at the
other three table transitions, and liberty_worst_pct is the worst of the four.

Results
-------

From ``signoff sim signoff/vireo.toml energy_pcd_buf`` of 2026-12-23 on the
committed Liberty, energy per cycle of xdut in fJ:

=========  =======  =======  =======  =======  =======  =============
corner     1 MHz    5 MHz    10 MHz   50 MHz   200 MHz  zero recovery
=========  =======  =======  =======  =======  =======  =============
typ        0.593    0.797    0.915    1.301    1.884    20.8 to 21.5
slow       0.479    0.796    0.945    1.393    2.031    16.7 to 17.3
=========  =======  =======  =======  =======  =======  =============

agree_pct was 0.40 % (typ) and 0.067 % (slow), both at 1 MHz.

At the Liberty's table points, energy per cycle in fJ:

=======  ========  ========  ========  =======  ========  ========  ========  =======
\        typ                                    slow
-------  -------------------------------------  -------------------------------------
clock    Liberty   xtable    xdriven   off      Liberty   xtable    xdriven   off
=======  ========  ========  ========  =======  ========  ========  ========  =======
1 MHz    0.0506    0.0378    0.458     25.3 %   −0.0305   −0.0338   0.343     10.6 %
5 MHz    0.0722    0.0606    0.621     16.1 %   0.0841    0.0765    0.611     9.0 %
50 MHz   0.2363    0.2295    1.012     2.9 %    0.3328    0.3283    1.080     1.3 %
200 MHz  0.5181    0.5168    1.438     0.2 %    0.6860    0.6879    1.556     0.3 %
=======  ========  ========  ========  =======  ========  ========  ========  =======

The column off is xtable's distance from the Liberty.

liberty_pct, the locked row's figure, is 2.9 % (typ) and 1.3 % (slow).
liberty_worst_pct misses its bar of 10 % at 1 MHz at both corners and at
5 MHz at the typical corner, and the row pcd_buf_energy_liberty_sweep is
pending. At 1 MHz (typ), a clock of 16 straight steps, the characteriser's
edge repeated without holds, gave 0.0425 fJ against the sinusoid's 0.0377 fJ
in the same circuit. The remaining 0.008 fJ of the table's 0.0506 fJ was not
traced.

Driven by a pcd_buf, the cell draws 2.3 to 9.0 times the table's clock energy
(xdriven against the Liberty, leaving out the negative table entry at 1 MHz,
slow). The driver's outputs lag CLK and carry its raised 0, and the table's
ideal inputs do neither. Which of the two costs the energy was not measured.
A power figure of a chain taken from the Liberty is low by about that factor,
so the study uses the benches' figures, never the Liberty's.

Hand checks
-----------

tests/test_energy.py runs tests/cases/energy/sources.sp and holds the
integrator to hand calculations at 1 MHz over one eight-cycle period:

==========================================  ==================================  ==========
case                                        hand figure per cycle               tolerance
==========================================  ==================================  ==========
1 V into 1 kΩ and 100 pF in series          Va²·R / (2 (R² + 1/(ωC)²)) / f,     0.5 %
                                            0.1415 pJ
1 V source into a 0.5 V source through      +0.25 pJ and −0.125 pJ, the second  1 %
1 kΩ, in phase                              source taking energy back
vdd/2 (1 − cos) into 1 pF, vdd = 1.2 V      zero recovery C·vdd² = 1.44 pJ,     0.5 %
                                            net 0, and ½C·vdd² refused
==========================================  ==================================  ==========

The same file holds the window rule (7 and 9 cycles refused, 8 and 16
accepted, a start after one settling cycle refused), agree_pct just inside
and just past 2 %, the worst agreement picked in both orders, and missing,
truncated and foreign raw files, missing vectors and measures, and garbled
measure lines, each of which must fail.
