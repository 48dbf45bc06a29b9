CI budget
=========

CI must end within 60 minutes on a two-core machine. The budget is kept as
run counts times run times measured on this machine. CI's log prints the
time of every step: .ci/run prints each of its own steps, ``make test`` each
of its make steps, the characteriser the ngspice time of each cell and
corner, the block flow the time of each flow step, and signoff the time of
each check.

CI today
--------

The times below are from ``.ci/run`` on fresh clones with an empty HOME and
a copy of the shared folder beside the clone, as their logs print them: on
all eight cores at commit ab6ea0e and pinned to two (``taskset -c 0,1``) at
commit 45fb5b4 of 2026-12-23, which differ only in documents. The whole
``make test`` took 6 min 38 s on eight cores and 15 min 23 s on two.

==========  =================================================  =========================  =======  =======
step        what it runs                                       runs                       8 cores  2 cores
==========  =================================================  =========================  =======  =======
unit        502 unit tests, with ngspice runs of the chain,    502 tests                  40 s     45 s
            the energy hand checks and the sg13g2_inv_1 deck
all         xschem netlists, Magic layouts and LEF of pcd_buf  6 tool runs                2 s      2 s
            and pcd_and2
char        extraction, characterisation of both               6 extractions, 20          66 s     120 s
            configurations at both corners, Verilog            sessions
template    template check, committed and built LEF, both      4                          2 s      2 s
            cells
block       the block flow, its Magic extraction, netlist      1 flow of 19 steps, 1      96 s     165 s
            check and wire report                              extraction
signoff     ``signoff run`` of signoff/vireo.toml, then of     see below                  192 s    589 s
            signoff/kitref.toml
datasheets  char/datasheet.py on the library's run             1                          0 s      0 s
==========  =================================================  =========================  =======  =======

At commit 0bfece8, which added the max_capacitance search and the
load_pcd_buf bench, ``.ci/run`` ran on two fresh clones side by side on the
eight-core machine, one pinned to six cores (``taskset -c 2-7``) and one to
two. ``make test`` took 13 min 31 s on six and 27 min 1 s on two, with unit
74 and 74 s, char 184 and 329 s, block 167 and 282 s and signoff 382 and
931 s. Run beside the other clone, block_chain took 56.8 s a run on two
cores against 26.2 s in the table below.

pcd_and2 is drawn and in the drawn checks, but not characterised, so the
char step still characterises pcd_buf alone (``-cells``) and no bench of
pcd_and2 runs in CI yet. Its sizing study (benches/and2_study.py,
doc/chain_study.rst) runs by hand and never in CI. With pcd_and2 the block
holds 21 clocked cells, and its detailed route took 121 s on two cores,
against 87 s for the block of 16 pcd_buf.

The unit step runs in one process, so it gains nothing from more cores. The
block flow's steps run one after another, and only the detailed router uses
more than one core: it took 28 s on eight and 87 s on two, of 33 s and 96 s
of flow steps. The rest of the block step is the flow's Makefile and tool
start-up. The flow takes its count of cores from ``nproc``, which follows
the OMP_NUM_THREADS = 1 that CI sets for ngspice, so block.mk passes
NUM_CORES itself. Before that, the router ran on one core in CI (137 s on
two cores, 143 s on eight, fresh clones of commit a11d763). The same steps
differ from run to run on this machine: the char step took 143 to 172 s on
two cores in the three two-core runs of the day, and pcd_buf's own ngspice
time 4.0 to 7.3 s.

Signoff run
-----------

signoff runs its checks side by side, so on two cores they share the cores.
The library's run took about 580 s on two cores and 180 s on eight, and the
kit reference run about 10 s. The checks' own times on two cores at commit
45fb5b4 were lock, lef, original, rebuilt, liberty, pex and lvs at 2 s or
less, logic 6 s, abutment 42 s, drc 43 s, routed 44 s, arcs 44 s, spec 492 s
and faults 85 s. The faults check starts once the spec check has ended.

The spec check runs pcd_buf's four benches on its extracted netlist and
block_chain on the block's own extraction (doc/block.rst), each once for
every corner, frequency and sample that its rows name, and shares a run
between rows that name the same point. A run's time is taken from its
folder's files, from the deck's or command's start to the end of its post
script, so it includes the runs' contention for the cores. The table is
from the runs of commit ed31467, before pcd_and2 joined the block, and was
not measured again at 45fb5b4.

==============  ============================================  ====  ===========  ===========  ========
bench           runs                                          runs  per run, 8   per run, 2   sum, 2
                                                                    cores        cores        cores
==============  ============================================  ====  ===========  ===========  ========
arcs_pcd_buf    2 corners                                     2     11.8 s       9.1 s        18 s
energy_pcd_buf  2 corners, each one session of 5 frequencies  2     40.0 s       64.2 s       128 s
chain_pcd       2 corners × 4 frequencies, nominal            8     5.0 s        5.4 s        44 s
chain_pcd4      2 corners × 4 frequencies × 30 samples        240   2.4 s        2.5 s        600 s
block_chain     2 corners × 4 frequencies, nominal            8     27.2 s       26.2 s       210 s
load_pcd_buf    2 corners × 4 frequencies, two transients     8     \-           7.5 s        60 s
                each
==============  ============================================  ====  ===========  ===========  ========

load_pcd_buf's time is that of the two-core run of commit 0bfece8. It was
sized before it landed from ``signoff sim signoff/vireo.toml
load_pcd_buf --corner slow_1p08V_125C --at freq=...`` on one pinned core
(8.8 s at 1 MHz, 9.0 s at 200 MHz, 2026-12-23). Each run is the
four-cell chain at the Liberty's max_capacitance and again at 1.1 times it,
eleven cycles each.

On two cores the runs add up to 1,000 s, and two at a time take 500 s,
which is the spec check's 509 s. On eight cores the other checks run beside
the first benches, which stretches those runs.

==============  ======================================================  =============  =======  =======
fault           build, then what must fail                              caught by      8 cores  2 cores
==============  ======================================================  =============  =======  =======
stale_liberty   raise a delay table of the typical Liberty              rebuilt        1 s      1 s
cut_cross_node  ``make -B gds lef`` of pcd_buf                          lvs            2 s      2 s
clkb_buffer     the block flow, then ``make block``                     netlist check  57 s     69 s
==============  ======================================================  =============  =======  =======

Characterisation
----------------

``make char`` characterises pcd_buf for the library and the four kit cells
for the reference configuration, each at both corners
(doc/characterisation.rst). Every arc is one ngspice session over all its
table points, and ``make char`` runs one worker per core. A clocked point is
a transient of two clock cycles, and a static point one rising and one
falling input edge. The times are the characteriser's own ngspice times in
the two runs above.

==============================  ==================================  ========  =======  =======
configuration and corner        sessions                            points    8 cores  2 cores
==============================  ==================================  ========  =======  =======
vireo, typ_1p20V_25C            1 arc (pcd_buf), 1 leakage          16, 3     4.8 s    7.3 s
vireo, slow_1p08V_125C          1 arc (pcd_buf), 1 leakage          16, 3     3.8 s    7.0 s
kitref, typ_1p20V_25C           8 arcs (4 kit cells), 4 leakage     448, 12   131 s    106 s
kitref, slow_1p08V_125C         8 arcs (4 kit cells), 4 leakage     448, 12   111 s    117 s
==============================  ==================================  ========  =======  =======

Each vireo run also searches for pcd_buf's max_capacitance at the slow
corner, in 34 transients of four pcd_buf over eleven cycles at 200 MHz. Its
rounds run one after another, so the search took 28.6 to 33.7 s of wall time
on six and eight cores and 62.4 to 67.6 s on two (make char of 2026-12-23
and the CI runs of commit 0bfece8). The typical run repeats the slow
corner's search, because each Liberty takes that corner's wire.

The kit cells' time is led by sg13g2_xor2_1, whose four arc sessions take
72 to 82 s at each corner on two cores. On eight cores those four sessions set the
wall time, so more workers do not help. Per arc session of 49 points, a
static cell takes about 1.6 s of ngspice for each of its transistors
(sg13g2_xor2_1, 10 transistors, 16 s a session in the runs under 9ea9cc3,
the first of the day), and a clocked session of 16 points about 0.5 s for
each transistor (pcd_buf, 8 transistors, 4 s in the same runs).

Release projection
------------------

The release adds pcd_and2, pcd_fa, ifc_stl and sfa_1, their benches, the
adder benches and four faults. Their runs are projected from the times of
the two CI runs of commit 9ea9cc3, the first of the day (on two cores
chain_pcd4 2.2 s a run, chain_pcd 5.0 s, arcs_pcd_buf 6.5 s, energy_pcd_buf
57.1 s, and 65 s of ngspice for sg13g2_xor2_1 at each corner), with two
rules, each taken from two measured points:

* A transient of pcd cells takes 0.06 s of one core for each pcd_buf's worth
  of circuit and each clock cycle at 400 steps a cycle. chain_pcd4 (four
  cells, 10 cycles) ran in 2.2 s in CI and, with 66 cycles in place of 10,
  13.3 s longer (``signoff sim ... chain_pcd4 --samples 0 --at cycles=64``
  on one pinned core, 2026-12-23). The nine-cell chain_pcd run of 5.0 s
  agrees.
* A cell counts by its transistors against pcd_buf's eight. pcd_and2 has 12.
  pcd_fa, ifc_stl and sfa_1 are not drawn, and 40, 16 and 28 transistors are
  assumed.

The plan fixes the counts of pcd_and2's chain (16 transitions, nominal at
four corners with both input orders, 30 mismatch samples at two corners,
four frequencies each). It does not fix those of pcd_fa, so its chain is
taken as the last stage at each of eight depths on the Gray stream of eight
vectors, with the same corners, frequencies and samples. The adder benches
are taken as five frequencies at two corners with 1,000 steps a cycle.

=========================================================  =====  ========  ========
part                                                       runs   s a run   1 core
=========================================================  =====  ========  ========
char, at 9ea9cc3 (measured)                                \-     \-        196 s
char, pcd_and2 (3 arcs of 16 points, 2 corners)            6      6.0       36 s
char, pcd_fa (18 arcs of 16 points)                        36     20        720 s
char, ifc_stl (3 arcs of 49 points)                        6      25.6      154 s
char, ifc_stl setup and hold (4 tables of 16 points,       1,280  0.52      669 s
10 bisection steps)
char, sfa_1 (18 arcs of 49 points)                         36     44.8      1,613 s
benches of pcd_buf, at 9ea9cc3 (measured)                  252    \-        696 s
block_chain, at ed31467 (measured)                         8      26.2      210 s
block_chain on the release block, twice the circuit        8      52        420 s
chain_pcd at fs and sf                                     8      5.0       40 s
arcs_pcd_and2, arcs_pcd_fa                                 4      29, 195   448 s
energy_pcd_and2, energy_pcd_fa                             4      86, 171   514 s
energy_ifc_stl, energy_sfa_1                               4      57        228 s
chain of pcd_and2, nominal                                 32     16.7      536 s
chain of pcd_and2, 30 mismatch samples                     240    10.3      2,462 s
chain of pcd_fa and ifc_stl, nominal                       16     57.6      922 s
chain of pcd_fa, 30 mismatch samples                       240    10.8      2,592 s
adder_gray, compare                                        20     45.8      916 s
=========================================================  =====  ========  ========

The parts add up to 13,370 s of one core, 111 minutes on two. The other
signoff checks (logic, abutment, drc, routed and arcs took 203 s side by
side on two cores at 9ea9cc3, about four times that for five cells), the
further faults (the doubled pcd_fa energy reruns energy_pcd_fa, about 350 s
of one core for all four), the unit tests, and the block flow with the
fault that reruns it (145 s and 69 s on two cores today) add about 17
minutes. The release is therefore projected at about 2 hours on two cores,
an hour over the budget.

The mismatch chains of pcd_and2 and pcd_fa are 42 of those minutes and the
first step to cut. Run at the two ends of the sweep alone (1 and 200 MHz),
where pcd_buf's worst samples lay (the highest 0 at 1 MHz, the drop of the
1 at 200 MHz), they would take 21 minutes, and the release would still be
about 45 minutes over. The next steps are
sfa_1's and ifc_stl's characterisation (20 minutes) and the pcd_fa chain
(8 minutes nominal). Each cut changes what the plan asks of CI and is the
plan's to decide. The projection is held open in signoff/pending, and each
cell's first measured runs replace its lines here.

A step of 1/200 of a cycle in place of 1/400 halves a chain run (7.0 s to
4.1 s at 1 MHz, 8.2 s to 4.3 s at 200 MHz, chain_pcd by ``signoff sim`` at
the typical corner in a scratch copy, 2026-12-23), but it lowers the eight
stages' highest 0 by 2.6 mV at 1 MHz and 1.3 mV at 200 MHz, the direction
that flatters pcd_buf_chain_high0, so the step is kept.

Chain bench
-----------

The chain study runs by hand (benches/chain_study.py), and its tt and ss
runs also run in CI as signoff benches (above, "Signoff run"). Its runs were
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

Schematic study
---------------

The width search and the comparison of the two stage forms run only by hand
and never in CI. On four workers the search took 8 min 22 s for 432 runs and
its screen 5 min 43 s for 288 runs (doc/chain_study.rst).

Route probe
-----------

The block began as a route probe of 12 pcd_buf in two chains of six and 4
sg13g2_buf_1, with 2,653 fill cells added, in the floorplan of doc/block.rst.
Both track grids were run on the same netlist and floorplan on 2026-12-22,
once on all eight cores and once pinned to two (``taskset -c 0,1 make block GRID=...``), and each result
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
