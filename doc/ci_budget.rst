CI budget
=========

CI must end within 60 minutes on a two-core machine. The budget is kept as
run counts times run times measured on this machine, and CI's log prints the
time of each step. This page holds what has been measured so far. The whole
budget, with the benches, every fault and the library's block, comes with
the routed block of pcd_buf.

Chain bench
-----------

The chain study runs by hand (benches/chain_study.py), and its tt and ss
runs also run in CI as signoff benches (below, "Signoff benches"). Its runs were
timed on 2026-12-22 on the extracted pcd_buf, once with two workers pinned to
two cores (``taskset -c 0,1 python3 benches/chain_study.py --cell
build/extracted/pcd_buf.spice --workers 2``) and once with four workers on
the eight-core machine while a second study used four more. Both gave
identical levels.

=====================================  =====  ==============  ===============  =============
part                                   runs   time, 2 cores   per run, 1 core  time, 4 workers
=====================================  =====  ==============  ===============  =============
nine-cell chain, nominal               24     1 min 2 s       5.2 s            41 s
four-cell chain, 30 mismatch seeds     240    3 min 59 s      2.0 s            2 min 12 s
=====================================  =====  ==============  ===============  =============

The nominal runs are the six corners of doc/chain_study.rst at 1, 5, 50 and
200 MHz, and the mismatch runs are tt and ss at the same four frequencies.
The plan's reference form, nominal at one corner, adds four runs of the
nine-cell chain at schematic level, about 10 s on two cores. The chain bench
therefore needs about 5 minutes of the two-core budget for each pcd cell
that it carries. A run's time does not depend on the clock frequency,
because every run covers ten clock periods in steps of 1/400 of a period.

Signoff benches
---------------

Every ``signoff run signoff/vireo.toml`` runs four benches of pcd_buf on its
extracted netlist, each once for every corner, frequency and sample that its
rows name, and shares a run between rows that name the same point. The
times below are from the two CI runs of 2026-12-23 under "CI today", taken
from each run folder's files, so they include the runs' contention for the
cores.

==============  ============================================  ====  ===============  ===============
bench           runs                                          runs  per run, 8       per run, 2
                                                                    cores            cores
==============  ============================================  ====  ===============  ===============
arcs_pcd_buf    2 corners                                     2     10.2 s           8.4 s
energy_pcd_buf  2 corners, each one session of 5 frequencies  2     41.6 s           76.4 s
chain_pcd       2 corners × 4 frequencies, nominal            8     8.3 s            5.2 s
chain_pcd4      2 corners × 4 frequencies × 30 samples        240   2.1 s            2.3 s
==============  ============================================  ====  ===============  ===============

The spec check, which runs the four, took 95 s on eight cores and 425 s on
two. chain_pcd4 leads with 561 s of runs on two cores. A chain deck's
control block quits, because ngspice -b otherwise runs the deck's .tran a
second time after it, which doubled every chain run before. energy_pcd_buf
takes 1,000 steps a cycle, 2.5 times the chain's 400, because .meas integ
needs them to agree with numpy (doc/energy.rst).

Schematic study
---------------

The width search and the comparison of the two stage forms run only by hand
and never in CI. On four workers the search took 8 min 22 s for 432 runs and
its screen 5 min 43 s for 288 runs (doc/chain_study.rst).

Characterisation
----------------

``make char`` characterises pcd_buf for the library and the four kit cells
for the reference configuration, each at both corners (doc/characterisation.rst).
Every arc is one ngspice session over all its table points, and ``make char``
runs one worker per core. The times below are from the two CI runs of
2026-12-23 under "CI today", with eight workers and with two. Both runs gave
the committed Liberty files exactly.

==============================  ==================================  ========  =======  =======
configuration and corner        sessions                            points    8 cores  2 cores
==============================  ==================================  ========  =======  =======
vireo, typ_1p20V_25C            1 arc (pcd_buf), 1 leakage          16, 3     5.2 s    5.2 s
vireo, slow_1p08V_125C          1 arc (pcd_buf), 1 leakage          16, 3     5.2 s    5.7 s
kitref, typ_1p20V_25C           8 arcs (4 kit cells), 4 leakage     448, 12   25.7 s   58.3 s
kitref, slow_1p08V_125C         8 arcs (4 kit cells), 4 leakage     448, 12   25.3 s   54.5 s
==============================  ==================================  ========  =======  =======

The times are the characteriser's own, as it prints them. The char step, with
extraction and the Verilog generator, took 65 s on eight cores and 126 s on
two. A clocked point is a transient of two clock cycles. A static point is
one rising and one falling input edge. The kit
cells' time is led by sg13g2_xor2_1, whose four arc sessions (two inputs,
two side states) take 55 to 66 s of ngspice at each corner. On eight cores
those four sessions set the wall time, so more workers do not help.

Route probe
-----------

``make block`` runs the route probe of block/ through OpenROAD-flow-scripts
with the ihp-sg13g2 platform, once from a clean folder, and CI runs it in
every ``make test``. The block is 12 pcd_buf and 4 sg13g2_buf_1, with 2,653
fill cells added, in a 100.8 × 102.06 µm core. Both track grids were run on
the same netlist and floorplan on 2026-12-22, once on all eight cores and
once pinned to two (``taskset -c 0,1 make block GRID=...``), and each result
was judged by ``signoff run signoff/vireo.toml --only routed -D grid=...``.
The placements differ between the grids, because the placer is
routability-driven.

==================================  =========================  =========================
\                                   cell grid                  platform grid
----------------------------------  -------------------------  -------------------------
tracks                              0.48 × 0.42 µm, Metal1 to  make_tracks.tcl of the
                                    Metal5, adjustment 0.3     platform, adjustment 0.05
==================================  =========================  =========================
route violations per iteration      21 14 11 0                 12 8 7 0
signoff routed (DRC and LVS)        pass                       pass
==================================  =========================  =========================

Step times from the flow's own logs, in seconds:

================  ============  ============  ============  ============
step              cell, 8       cell, 2       platform, 8   platform, 2
================  ============  ============  ============  ============
synthesis         0.5           0.5           0.6           0.6
floorplan, pdn    1.2           1.4           1.2           1.1
placement         1.8           1.6           1.9           1.6
cts               3.7           2.5           2.7           2.3
global route      2.1           1.7           3.4           7.5
detailed route    3.1           3.6           4.6           8.4
fill              0.7           0.6           0.6           0.5
merge, report     3.2           3.9           3.1           3.0
sum of steps      16.4          15.8          18.1          25.0
wall time         43            42            44            49
================  ============  ============  ============  ============

The wall time includes the flow's Makefile and the start of each tool, 24 to
27 s. The cell grid is the faster of the two clean grids: global and
detailed routing took 5.3 s against 15.9 s on two cores, and 5.2 s against
8.0 s on eight. It is kept (block/tracks.tcl, block/fastroute.tcl). Both
grids gave the same violation counts on two cores as on eight. signoff's
routed check of the block takes 10 to 14 s.

Before the input pins of pcd_buf were widened from 0.16 to 0.29 µm, on a
first floorplan with a 57.6 × 56.7 µm core, the platform grid stopped at
global routing with no access point for A or A_N on 6 of the 24 input pins
(DRT-0073), because its 0.42 µm Metal2 pitch falls on a narrow pin only at
some placements. The cell grid routed that drawing clean (31 21 27 8 0).

CI today
--------

========== ==========================================================  =======  =======
step       what it runs                                                8 cores  2 cores
========== ==========================================================  =======  =======
unit       387 unit tests, with ngspice runs of the chain, of the      47 s     41 s
           energy hand checks and of the sg13g2_inv_1 hand deck
all        xschem netlist, Magic layout and LEF of pcd_buf             1 s      1 s
char       extraction, both configurations at both corners, Verilog    89 s     136 s
template   template check on the committed and the built LEF           0 s      0 s
block      the route probe (``make block``, cell grid)                 48 s     51 s
signoff    ``signoff run`` of signoff/vireo.toml with its two faults   102 s    440 s
           and four benches, then of signoff/kitref.toml
datasheets char/datasheet.py on the library's run                      1 s      1 s
========== ==========================================================  =======  =======

These times are from ``.ci/run`` on a fresh clone of 2026-12-23 with an
empty HOME and a copy of the shared folder beside it, as its log prints
them, once on all cores and once pinned to two (``taskset -c 0,1``). The
whole run took 4 min 48 s and 11 min 10 s. On two cores the library's
signoff run is led by spec (425 s, the four benches), which runs beside
arcs (67 s), logic (57 s), routed (48 s) and abutment (40 s), and the kit
reference run takes a few seconds. The char step took 89 s on eight cores,
with sg13g2_xor2_1 at 111 s of ngspice for one corner, and 66 s in a second
eight-core run of the same day. The cause of the spread was not looked into.
