pcd_buf chain study
===================

pcd_buf is the buffer of the power-clocked DCVSL paper. A p-logic stage on
clkb (MPA, MPAN and the cross-coupled MNP, MNPN) turns the base-0 inputs into
the base-1 nodes P and P_N. An n-logic stage on clk drives the outputs. Each
output is a transmission gate from clk, as the conversion rule of the paper's
section 3 gives it: MNY is gated by P and MPY by A_N, and MNYN by P_N and MPYN
by A. The paper's figure 6(a) gates MPY by Y_N and MPYN by Y instead, a
cross-coupled pMOS pair, and is kept in the study as the reference form
(fig6a). The transmission-gate form (tgate) is the cell.

The 0 rail of each output floats for part of the evaluation half-cycle, and
every stage passes its raised 0 to the next. The depth at which a chain of
cells loses its data is therefore the figure that decides the stage form, the
device widths and the drawing.

Bench
-----

benches/chain_pcd.sp is a chain of nine cells. Stages 1 to 8 are measured
and the ninth cell is only the load of stage 8, so every measured stage drives
a further pcd_buf. benches/chain_pcd4.sp is the same chain with four cells and
three measured stages, for the mismatch runs. The first stage is fed an ideal
base-0 pair (A = d·clk, A_N = (1 − d)·clk). The data bit d changes only at clk
minima, and the eight measured cycles after two settling cycles see
0 0 1 1 0 1 0 1, which holds both values and every transition. Each deck
writes chain_pcd.raw, and benches/chain_pcd.py reads it.

In each measured cycle, d selects the rail of every stage that should be 1,
and the other rail should be 0. The evaluation half-cycle is the part of the
cycle in which clk is at or above vdd/2.

=======  ===========================================================================
figure   definition
=======  ===========================================================================
high0_k  greatest value of the 0 rail after stage k over the evaluation half-cycles
peak0_k  greatest value of the 0 rail after stage k over the whole cycles
low1_k   least peak of the 1 rail after stage k over the evaluation half-cycles
depth    first stage with high0 ≥ vdd/2, low1 ≤ vdd/2 or high0 ≥ low1, else stages + 1
lost     a mismatch sample whose depth lies within its measured stages
fJ       net energy per cycle that clk and clkb deliver to the nine-cell chain
=======  ===========================================================================

A depth of 9 on the eight-stage chain means that every stage kept its data.
The peak depth applies the same rule to peak0.

Conditions
----------

Every nominal run is made at each clock frequency of 1, 5, 50 and 200 MHz.

=============  =======  ======  ===========  ==========================
name           process  vdd     temperature  runs
=============  =======  ======  ===========  ==========================
tt_1p20V_25C   tt       1.2 V   25 °C        nominal, 30 mismatch seeds
ss_1p08V_125C  ss       1.08 V  125 °C       nominal, 30 mismatch seeds
fs_1p20V_25C   fs       1.2 V   25 °C        nominal
fs_1p08V_125C  fs       1.08 V  125 °C       nominal
sf_1p20V_25C   sf       1.2 V   25 °C        nominal
sf_1p08V_125C  sf       1.08 V  125 °C       nominal
=============  =======  ======  ===========  ==========================

Mismatch uses the kit's sections mos_tt_mismatch and mos_ss_mismatch, which
give every device its own values. The seed is set by ``.option seed=N`` with
N from 1 to 30, and a seed repeats exactly.

Runs
----

Every table below was printed by benches/chain_study.py, run from the
repository root with PDK_ROOT set, on 2026-12-22. The driver writes the
schematic cell at given widths, or takes the pcd_buf subcircuit of a
netlist, wraps a chain deck around it and runs ngspice with one thread per
run in worker folders under build/study/.

=============================================================  =====  ==================
part                                                           runs   wall time, 4 workers
=============================================================  =====  ==================
width search, slow corner                                      432    8 min 22 s
screen of the 12 best sets, every nominal condition            288    5 min 43 s
chosen widths, nominal                                         24     37 s
both forms, nominal (``--parts forms,mismatch``)               48     1 min 7 s
chosen widths, 30 mismatch seeds                               240    2 min 4 s
extracted cell, nominal (``--cell``)                           24     29 s
extracted cell, 30 mismatch seeds                              240    2 min 19 s
=============================================================  =====  ==================

The schematic parts came from ``chain_study.py`` and ``chain_study.py
--parts forms,mismatch``, the extracted ones from ``chain_study.py --cell
build/extracted/pcd_buf.spice``. The first command's own mismatch part was
stopped, because a run of the third had shared its worker folders, and was
repeated by the second. The driver now locks its folders. Two studies ran at
once on the eight cores of the machine, so the times are upper values. The
extracted parts were run again on the drawing with wider input pins, beside
a signoff run and the block flow, and their times are that run's.

Stage form
----------

Both forms at the chosen widths (below), schematic level:

=============  ======  =====  =======  =====  =====  =======  =====
\                      fig6a                  tgate
---------------------  ---------------------  ---------------------
corner         clk     depth  high0_8  fJ     depth  high0_8  fJ
=============  ======  =====  =======  =====  =====  =======  =====
tt_1p20V_25C   1MHz    9      0.572    9.14   9      0.430    5.80
tt_1p20V_25C   200MHz  8      0.612    27.91  9      0.373    18.76
ss_1p08V_125C  1MHz    6      0.647    10.11  9      0.410    5.17
ss_1p08V_125C  5MHz    7      0.589    13.02  9      0.375    7.73
ss_1p08V_125C  50MHz   8      0.575    20.61  9      0.339    13.30
ss_1p08V_125C  200MHz  7      0.684    29.33  9      0.334    20.57
fs_1p20V_25C   200MHz  8      0.605    28.25  9      0.389    21.36
fs_1p08V_125C  1MHz    5      0.714    9.97   9      0.495    6.08
fs_1p08V_125C  5MHz    6      0.664    11.96  9      0.453    7.51
fs_1p08V_125C  50MHz   7      0.650    19.23  9      0.402    12.85
fs_1p08V_125C  200MHz  6      0.719    28.67  9      0.389    20.37
sf_1p20V_25C   1MHz    7      1.200    9.59   9      0.382    4.67
sf_1p20V_25C   200MHz  8      0.659    28.88  9      0.339    16.52
sf_1p08V_125C  1MHz    3      1.080    10.82  9      0.485    4.56
sf_1p08V_125C  5MHz    5      0.726    12.41  9      0.391    5.05
sf_1p08V_125C  50MHz   6      0.711    20.01  9      0.351    9.11
sf_1p08V_125C  200MHz  6      0.852    30.23  9      0.364    15.69
=============  ======  =====  =======  =====  =====  =======  =====

The rows shown are those where the reference form keeps fewer than eight
stages, and tt at 1 MHz. The run writes all 24 conditions to
build/study/forms.rst. The transmission-gate form keeps all eight stages at
every condition and draws 23 to 59 % less energy from the clocks. The
reference form loses its data at the third stage at sf, 1.08 V, 125 °C and
1 MHz.

Widths
------

The widths were searched on the transmission-gate form at schematic level,
in single fingers that the row holds, all at L = 0.13 µm.

=====  =========  ===================  =======================
group  devices    role                 widths (µm)
=====  =========  ===================  =======================
wpa    MPA, MPAN  p-stage input pMOS   0.8, 1.0, 1.2
wnp    MNP, MNPN  p-stage cross nMOS   0.3, 0.4, 0.5
wny    MNY, MNYN  output nMOS          0.4, 0.5, 0.65, 0.8
wpy    MPY, MPYN  output pMOS          0.15, 0.2, 0.3
=====  =========  ===================  =======================

Each of the 108 sets was run at ss_1p08V_125C at the four clock frequencies
and ranked, worst over the frequencies, by greatest depth, then least
high0_4, then least high0_8. The 12 best were then run at all 24 nominal
conditions, because the slow-corner ranking does not see the skew corners at
125 °C, and the first of them that kept the most stages everywhere was
chosen. The first ranked set kept all eight stages at every condition.

===  ===  ===  ====  =====  =======  =======  =====
wpa  wnp  wny  wpy   depth  high0_4  high0_8  fJ
===  ===  ===  ====  =====  =======  =======  =====
1.2  0.3  0.4  0.15  9      0.349    0.410    13.30
1.2  0.4  0.4  0.15  9      0.350    0.410    14.09
1.2  0.5  0.4  0.15  9      0.350    0.411    14.81
1.2  0.3  0.5  0.15  9      0.355    0.421    14.31
1.2  0.4  0.5  0.15  9      0.356    0.421    15.14
1.2  0.5  0.5  0.15  9      0.356    0.421    15.91
1.0  0.3  0.4  0.15  9      0.356    0.426    12.27
===  ===  ===  ====  =====  =======  =======  =====

These are the best seven of the ranking. fJ is taken at 50 MHz, and the run
writes every set to build/study/search.rst.

In the screen the weakest condition of the nine best sets was fs_1p20V_25C at
1 MHz (high0_4 0.454 to 0.478 V). Sets with wpy = 0.2 µm kept seven stages at
sf_1p08V_125C and 1 MHz. An earlier search over wpy from 0.3 to 0.5 µm,
ranked on the slow corner alone, chose 1.2, 0.3, 0.5 and 0.3 µm, which lost
its data at the fourth stage at sf_1p08V_125C and 1 MHz. With wpa, wnp and
wny at 1.2, 0.5 and 0.95 µm, the 0 rail of the first stage at that condition
rose to 0.574 V with wpy = 0.5 µm, to 0.512 V with 0.3 µm and to 0.463 V with
0.2 µm. When its input is 1, the gate and source of the off MPYN both follow
clk, so the rise is taken to be the leakage of MPY and MPYN at 125 °C, which
the narrowest devices keep least.

The chosen set lies at the row's cap for wpa, at the kit's least width for
wpy and at the low end of the grid for wnp and wny. Narrower MNP and MNY were
not tried.

======  ====  ======  ======
device  type  W (µm)  L (µm)
======  ====  ======  ======
MPA     pMOS  1.2     0.13
MPAN    pMOS  1.2     0.13
MNP     nMOS  0.3     0.13
MNPN    nMOS  0.3     0.13
MNY     nMOS  0.4     0.13
MNYN    nMOS  0.4     0.13
MPY     pMOS  0.15    0.13
MPYN    pMOS  0.15    0.13
======  ====  ======  ======

At schematic level the chosen set kept all eight stages at every nominal
condition, and no mismatch sample lost its data within three stages (worst
high0_3 0.408 V at tt and 1 MHz).

Drawing
-------

The cell is 12 sites wide (5.76 × 3.78 µm). The left half holds MNYN and
MPYN between clk and Y_N at the outer edge, and MNP and MPA between P and
clkb at the centre. The right half is its mirror image with A_N, Y and P_N,
and the two halves share the clkb diffusion at the centre. Each half's gates
are its own input and its own complementary base-1 node (A and P_N on the
left), so only P and P_N cross. P_N reaches MNYN and MNP in poly and crosses
to its strap over the top of MNPN's gate, and P reaches MNPN and MNY in poly
under the foot of MNP's gate.

The cell has no Metal2 other than its two clock tracks and no Metal3. The
outputs run in Metal1 straps on the grid columns x = 0.96 and 4.80 µm, the
inputs in 0.29 µm wide Metal1 pins on x = 1.92 and 3.84 µm, which take the
Via1 pad of the kit's technology LEF whole. MPY and MPYN sit low in the p row, so the
output straps end below the CLK track, while their lower ends cross under the
CLKB track, whose fall pulls a floating 0 rail down. MPY and MPYN at 0.15 µm
have wider diffusion under their contacts.

The wiring extracted by ``signoff extract`` (Magic, capacitance only) against
the first drawing, in fF:

======================  ==============  ============
coupling                first drawing   this drawing
======================  ==============  ============
Y to CLK, each output   about 0.32      0.155
A to CLK                about 0.26      0.024
Y to Y_N                about 0.22      none
all wiring              9.10            5.01
======================  ==============  ============

True and complement nodes differ only where P and P_N cross. P sees 0.551 fF
to VSS against 0.395 fF for P_N, A couples 0.139 fF to P against 0.184 fF
from A_N to P_N, and A couples 0.079 fF to P_N against 0.013 fF from A_N to
P. The input pins were 0.16 µm wide until the route probe, with 4.93 fF of
wiring and A to P 0.107 fF, A_N to P_N 0.151 fF. A probe of an earlier version of this drawing, at wider devices, showed
that these input couplings matter more than the rail terms: in a copy of its
extracted netlist with every coupling set to the mean of itself and its
mirror, fs_1p20V_25C at 1 MHz went from depth 5 to 9, while averaging the
rail and clock terms alone left it at 5. That drawing then ran the P_N poly
lower between the two gates it joins, away from the A poly, which halved A to
P_N and brought the same case to depth 6. The copies were not kept.

After extraction
----------------

The drawn cell was extracted with ``signoff extract signoff/vireo.toml
pcd_buf`` and run with ``chain_study.py --cell build/extracted/pcd_buf.spice``
(4 workers: nominal 24 runs in 29 s, mismatch 240 runs in 2 min 19 s). This
run is of the drawing with the input pins widened to 0.29 µm for the route
probe (doc/ci_budget.rst, "Route probe"); the run before the widening gave
the same depths but at fs_1p08V_125C at 1 MHz, where stage 8 reached vdd/2.

=============  ======  =======  =======  =======  =======  =======  =======  =======  =======  =====  =====  ==========  =====
corner         clk     1        2        3        4        5        6        7        8        low1   depth  peak depth  fJ
=============  ======  =======  =======  =======  =======  =======  =======  =======  =======  =====  =====  ==========  =====
tt_1p20V_25C   1MHz    0.384    0.405    0.409    0.432    0.446    0.457    0.470    0.490    1.200  9      9           8.28
tt_1p20V_25C   5MHz    0.351    0.376    0.382    0.406    0.419    0.430    0.445    0.467    1.200  9      9           10.52
tt_1p20V_25C   50MHz   0.293    0.323    0.336    0.367    0.380    0.404    0.422    0.455    1.200  9      9           16.95
tt_1p20V_25C   200MHz  0.252    0.286    0.300    0.346    0.367    0.406    0.430    0.480    1.198  9      9           26.06
ss_1p08V_125C  1MHz    0.348    0.364    0.370    0.400    0.413    0.433    0.447    0.475    1.080  9      9           7.78
ss_1p08V_125C  5MHz    0.308    0.328    0.337    0.370    0.381    0.403    0.416    0.448    1.080  9      9           11.24
ss_1p08V_125C  50MHz   0.245    0.269    0.286    0.325    0.337    0.372    0.388    0.431    1.080  9      9           18.94
ss_1p08V_125C  200MHz  0.204    0.232    0.251    0.301    0.325    0.368    0.395    0.451    1.056  9      9           28.05
fs_1p20V_25C   1MHz    0.413    0.462    0.470    0.471    0.471    0.480    0.501    0.546    1.200  9      9           10.77
fs_1p20V_25C   5MHz    0.380    0.434    0.442    0.443    0.444    0.455    0.478    0.524    1.200  9      9           13.32
fs_1p20V_25C   50MHz   0.325    0.386    0.397    0.400    0.409    0.425    0.454    0.507    1.200  9      9           20.72
fs_1p20V_25C   200MHz  0.287    0.346    0.363    0.367    0.393    0.421    0.459    0.534    1.190  9      8           30.39
fs_1p08V_125C  1MHz    0.419    0.449    0.453    0.454    0.474    0.491    0.508    0.539    1.080  9      7           8.33
fs_1p08V_125C  5MHz    0.379    0.416    0.420    0.422    0.440    0.456    0.479    0.512    1.080  9      8           10.93
fs_1p08V_125C  50MHz   0.315    0.362    0.367    0.378    0.400    0.423    0.452    0.502    1.079  9      8           18.51
fs_1p08V_125C  200MHz  0.272    0.318    0.330    0.354    0.382    0.419    0.457    0.554    1.036  8      7           27.92
sf_1p20V_25C   1MHz    0.349    0.353    0.365    0.399    0.405    0.433    0.441    0.469    1.200  9      9           6.93
sf_1p20V_25C   5MHz    0.315    0.325    0.337    0.375    0.379    0.409    0.417    0.446    1.200  9      9           8.88
sf_1p20V_25C   50MHz   0.259    0.276    0.296    0.345    0.348    0.391    0.395    0.444    1.200  9      9           14.73
sf_1p20V_25C   200MHz  0.217    0.233    0.267    0.324    0.339    0.391    0.409    0.472    1.200  9      9           22.98
sf_1p08V_125C  1MHz    0.407    0.399    0.422    0.439    0.455    0.476    0.490    0.505    1.080  9      5           5.57
sf_1p08V_125C  5MHz    0.320    0.324    0.345    0.378    0.393    0.425    0.439    0.474    1.080  9      9           7.01
sf_1p08V_125C  50MHz   0.253    0.263    0.291    0.337    0.352    0.396    0.410    0.460    1.080  9      9           12.83
sf_1p08V_125C  200MHz  0.205    0.216    0.264    0.316    0.348    0.398    0.428    0.487    1.077  9      9           21.46
=============  ======  =======  =======  =======  =======  =======  =======  =======  =======  =====  =====  ==========  =====

Columns 1 to 8 are high0 after each stage, in volts. The extracted chain
keeps its data for all eight stages at 23 of the 24 conditions, and for seven
at fs_1p08V_125C at 200 MHz, where stage 8 reaches vdd/2. Judged on peak0,
sf_1p08V_125C at 1 MHz fails at stage 5, because the 0 rail peaks above
vdd/2 outside the evaluation half-cycle.

=============  ======  =======  ====  =======  =======  =======  ======  ==========
corner         clk     samples  lost  high0_1  high0_2  high0_3  low1_3  worst seed
=============  ======  =======  ====  =======  =======  =======  ======  ==========
tt_1p20V_25C   1MHz    30       0     0.405    0.427    0.440    1.200   27
tt_1p20V_25C   5MHz    30       0     0.373    0.399    0.414    1.200   27
tt_1p20V_25C   50MHz   30       0     0.318    0.348    0.371    1.200   27
tt_1p20V_25C   200MHz  30       0     0.278    0.309    0.340    1.199   19
ss_1p08V_125C  1MHz    30       0     0.369    0.385    0.400    1.080   27
ss_1p08V_125C  5MHz    30       0     0.331    0.350    0.368    1.080   27
ss_1p08V_125C  50MHz   30       0     0.269    0.291    0.321    1.079   12
ss_1p08V_125C  200MHz  30       0     0.229    0.254    0.293    1.076   12
=============  ======  =======  ====  =======  =======  =======  ======  ==========

No mismatch sample lost its data within three stages. The worst 0 level
after three stages was 0.440 V at tt and 1 MHz, against vdd/2 = 0.6 V.

Under signoff
-------------

The benches chain_pcd and chain_pcd4 run in every ``signoff run
signoff/vireo.toml`` on the netlist of ``signoff extract``, at
typ_1p20V_25C and slow_1p08V_125C and at 1, 5, 50 and 200 MHz, chain_pcd4
with 30 samples. In the run of 2026-12-23 (``make test``), every high0,
low1, depth and mismatch figure of the tt and ss rows above came out the
same to the three decimals shown. The rows that judge them are in
signoff/vireo.toml.

==================================  ========================================  ==================================
row                                 bar                                       worst
==================================  ========================================  ==================================
pcd_buf_chain_depth                 at least 7, eight stages, nominal         9 everywhere
pcd_buf_chain_high0                 at most 0.48 V, eight stages              0.490 V at typ, 1 MHz (pending)
pcd_buf_chain_drop1                 at most 0.03 V below vdd, eight stages    0.024 V at slow, 200 MHz
pcd_buf_chain_mismatch_depth        at least 4, three stages, 30 samples      4 in every sample
pcd_buf_chain_mismatch_high0        at most 0.48 V, first stage, typ          0.405 V at 1 MHz, seed 6
pcd_buf_chain_mismatch_drop1        at most 0.03 V, first stage, typ          0.0002 V at 200 MHz, seed 18
==================================  ========================================  ==================================

The stated swing is the slow corner's (highest 0 0.475 V at 1 MHz, lowest 1
vdd − 0.024 V at 200 MHz), and the typical corner's highest 0 of 0.490 V
after stage 8 at 1 MHz lies above it.

The return to zero is each rail's level where clk falls through vdd/4 (0.30 V
typ, 0.27 V slow), the greatest over the measured cycles. It has no bar. The
1 rail of every stage follows clk down at 1 MHz, and from 5 MHz the deeper
stages lag it by up to 0.58 V:

=====  =======  =========  =========  =========  =========  ==============
\      clk      return1_1  return1_2  return1_4  return1_8  greatest
                                                             return0
=====  =======  =========  =========  =========  =========  ==============
typ    1MHz     0.300      0.300      0.300      0.298      0.302
typ    5MHz     0.302      0.302      0.298      0.646      0.444
typ    50MHz    0.415      0.674      0.715      0.812      0.448
typ    200MHz   0.549      0.734      0.776      0.875      0.445
slow   1MHz     0.271      0.271      0.270      0.290      0.272
slow   5MHz     0.274      0.286      0.605      0.719      0.475
slow   50MHz    0.479      0.675      0.711      0.791      0.415
slow   200MHz   0.571      0.706      0.751      0.857      0.471
=====  =======  =========  =========  =========  =========  ==============

The skew corners and the reference form run only by hand, because signoff's
corners are the locked typical and slow ones.

Cause of the lost depth
-----------------------

The first drawing, in the figure 6(a) form, lost its data at the fourth
stage after extraction. Three causes were found by the runs above and the
probes of the issue that replaced it. The transmission-gate outputs keep
the 0 rail lower at every condition at schematic level. Common-mode coupling
of the outputs and inputs to clk was halved or more by keeping every signal
strap off the CLK track and away from the other rail. The remaining losses
came from two sources that the corners and frequencies of this study brought
out: leakage of the output pMOS at 125 °C and 1 MHz, which the narrowest MPY
removes, and input coupling that differs between the true and complement
base-1 nodes, which the skew corner fs at 1 MHz exposes.

Outside the corners and clocks of this study
--------------------------------------------

In two cases outside them the floating 0 rail rises above vdd/2 and the
data is lost, in probes of 2026-12-23 of the extracted chain through this
study's deck (not kept). On
ff silicon at 1.2 V and 125 °C with a 1 MHz clock the 0 of the first cell
reaches 0.644 V, above vdd/2, and every later 0 is higher. The 5 and
200 MHz clocks at ff keep all eight stages, with the 0 at stage 8 at 0.585
and 0.591 V, above the stated 0.48 V. With a 100 kHz clock the chain loses
the data at its first cell at tt 1.08 V 125 °C (0.598 V) and at its eighth
at ss_1p08V_125C (0.543 V), and keeps it at tt_1p20V_25C (0.529 V at
stage 8). The cells are therefore stated at tt and ss, and at fs and sf at
1.2 V 25 °C and 1.08 V 125 °C, with power clocks from 1 to 200 MHz.

Not run
-------

* the skew corners and the reference form under the sign-off tool and in CI
* the extracted chain with wire resistance, and ff at 50 MHz, at 25 °C and
  at 1.08 V
* data patterns other than the one above, and other input drivers than ideal
  sources for the first stage
* mismatch at the skew corners, and more than 30 seeds
* the figure 6(a) form as a drawn cell
* receivers other than pcd_buf (ifc_stl, pcd_and2, pcd_fa)
* widths of MNP and MNY below 0.3 and 0.4 µm, two-finger devices, and
  lengths other than 0.13 µm

pcd_and2 chain study
====================

pcd_and2 has the twelve devices of xschem/pcd_and2.sch. Its p-logic stage on
clkb holds P = A·B through the parallel pMOS MPA and MPB, gated by A and B,
and P_N = !(A·B) through the series pMOS MPAN and MPBN, gated by A_N and B_N,
with MPAN on the clkb side of the internal node MID_P. The cross-coupled
nMOS MNP and MNPN regenerate the pair. The output stage on clk holds MNY
(gate P) with the series pMOS MPYA and MPYB (gates A_N and B_N, MPYA on the
clk side of MID_Y) for Y, and MNYN (gate P_N) with the parallel pMOS MPYNA
and MPYNB (gates A and B) for Y_N. The paper's form, with the cross-coupled
pMOS pair MPY (gate Y_N) and MPYN (gate Y) in place of the four output pMOS,
is kept in the study as the reference (paper).

At the start of evaluation every input is still low, so every p-logic pMOS
conducts and both base-1 nodes follow clkb down, P through two parallel
devices and P_N through two in series. A wrong decision of the pair leaves
the outputs with only a raised 0, so the study reads P and P_N as well as
the rails.

Bench
-----

benches/chain_and2.py writes the deck and reads its raw file. A and B come
from ideal base-0 pairs through pcd_buf chains of their own depth, pcd_and2
drives a chain of further pcd_buf, and the last of them is only the load of
the one before it, so every measured cell drives a further cell. Every
pcd_buf is the netlist of ``signoff extract`` (build/extracted/pcd_buf.spice).
A cell's depth counts cells from the ideal source along the deeper input.

========  ======================  ===========  ================  =======
chain     pcd_buf before A and B  pcd_and2 at  measured pcd_buf  deepest
                                  depth        behind it         depth
========  ======================  ===========  ================  =======
nominal   1 and 2 (a1b2),         3            5                 8
          2 and 1 (a2b1)
mismatch  1 and 1                 2            1                 3
search    1 and 2, 2 and 1        3            1                 4
========  ======================  ===========  ================  =======

The nominal chain gives each series device in turn the more degraded 0, and
the mismatch chain gives both complement inputs the same raised 0 at once
(design review V8). That is not the weakest set-up under mismatch: with A
through two pcd_buf and B through one, a sample mis-decides the vector whose
deeper input is 0, A = 0 and B = 1 (probes below). The (A, B) vectors
of the 17 measured cycles, after two settling cycles at 00, are a de Bruijn
sequence, so every vector follows every vector once: 00 00 01 00 10 00 11 01
01 10 01 11 10 10 11 11 00.

================  ============================================================
figure            definition
================  ============================================================
margin            at the clk peak of each measured cycle, the base-1 node that
                  should stay high (P when A·B = 1, else P_N) less the other,
                  least over the cycles; its transition is the (A, B) pair of
                  the cycle before and of that cycle
decision miss     a measured cycle whose margin is below 0
winner            least value of the node that should stay high, at the clk peak
high0, low1       greatest 0 and least 1 of a rail pair over the evaluation
                  half-cycles, as in the pcd_buf chain
return1           level of the 1 rail where clk falls through vdd/4, the
                  greatest over the cycles
depth             least depth of a pair with high0 ≥ vdd/2, low1 ≤ vdd/2 or
                  high0 ≥ low1, else one past the deepest pair
================  ============================================================

The limits on the extracted cell are no decision miss at any nominal
condition, a depth of at least 7 (the data kept for six cells) at every
nominal condition, and no mismatch sample that loses the data within three
cells or makes a decision miss, at tt and ss. The nominal conditions are
those of pcd_buf above, each with both input orders (48 runs). The return to
zero has no limit.

Runs
----

Every table below was printed by benches/and2_study.py on 2026-12-23, run
from the repository root with PDK_ROOT set, on six workers, one thread a
run. Its results go to build/study/and2_*.rst, those of ``--cell`` to
build/study/and2_cell_*.rst.

=====================================================  =====  ===========
part                                                   runs   wall time
=====================================================  =====  ===========
p-logic widths (``--parts search,...``)                2,880  27 min 53 s
output widths on the best p-logic set                  1,152  15 min 57 s
chosen widths, nominal                                 48     1 min 12 s
chosen widths, 30 mismatch seeds                       240    3 min 8 s
both output forms, ss_1p08V_125C                       16     25 s
extracted cell, nominal (``--cell``)                   48     1 min 9 s
extracted cell, 30 mismatch seeds                      240    3 min 4 s
=====================================================  =====  ===========

The schematic parts came from ``and2_study.py --parts
search,outputs,nominal,mismatch,forms`` and the extracted ones from
``and2_study.py --cell build/extracted/pcd_and2.spice``. The two searches
run at 200 points a cycle, the other parts at the bench's 400. In a probe at
tt and 50 MHz the coarser step moved the levels by under 10 mV and the
margin by under 1 mV.

Widths
------

The widths were searched on the transmission-gate form at schematic level
in single fingers that the drawing holds, all at L = 0.13 µm, in two steps.
The p-logic widths were searched on the short chain with the output devices
fixed (MNY 0.4, MPYA and MPYB 0.3, MPYNA and MPYNB 0.15 µm), and the output
widths then on the best p-logic set with the nominal chain. Each set ran at
all 48 nominal conditions and was ranked by its worst margin, then by its
greatest high0. The first ranked set that kept the data over the whole chain
with no decision miss was chosen, and where none did, the one that kept it
deepest.

=====  ============  =========================  =============================
group  devices       role                       widths (µm)
=====  ============  =========================  =============================
wpp    MPA, MPB      parallel p-logic pMOS      0.3, 0.45, 0.6, 0.9, 1.2
wps    MPAN, MPBN    series p-logic pMOS        0.6, 0.8, 1.0, 1.2
wnp    MNP, MNPN     cross-coupled nMOS         0.15, 0.3, 0.5
wny    MNY, MNYN     output nMOS                0.3, 0.4, 0.6, 0.8
wpys   MPYA, MPYB    series output pMOS         0.15, 0.3, 0.5
wpyn   MPYNA, MPYNB  parallel output pMOS       0.15, 0.3
=====  ============  =========================  =============================

The parallel pair decides the ranking. 23 of the 60 sets, all with wpp of
0.6 µm or less and a series pair wider than the parallel one, made two or four decision misses, all at fs_1p20V_25C at 50 or 200 MHz,
with worst margins of −0.18 to −0.81 V, after 11, 10 or 01 into 01 or after
11 into 10. The widths that xschem/pcd_and2.sch was first drawn with (wpp
0.6, wps 1.2, wnp 0.3 µm) are among them, with four misses. The 37 sets that
decided every cycle had worst margins of 0.34 to 0.69 V, all at
fs_1p08V_125C and 1 MHz. The best nine had wnp = 0.15 µm, and their margins
lay within 8 mV of each other:

===  ===  ====  ======  =====  =====
wpp  wps  wnp   margin  depth  high0
===  ===  ====  ======  =====  =====
1.2  1.2  0.15  0.687   5      0.542
0.9  1.2  0.15  0.685   5      0.541
1.2  1.0  0.15  0.684   5      0.535
0.9  1.0  0.15  0.682   5      0.535
1.2  0.8  0.15  0.681   4      0.581
1.2  0.6  0.15  0.680   4      0.651
1.2  1.2  0.3   0.624   5      0.520
===  ===  ====  ======  =====  =====

Depth 5 is the whole short chain. Series pairs of 0.8 µm and less lost the
data at depth 4, the pcd_buf behind the gate.

On the nominal chain the output widths moved the margin by less than they
moved the depth. Wider MNY raised the margin (0.754 V at 0.8 µm against
0.664 V at 0.3 µm), but every set with MNY at 0.8 µm lost the data within
three cells. At the other widths of MNY, output pMOS of 0.5 µm in the series
pair or 0.3 µm in the parallel pair lost it at depth 3, and 0.3 µm in the
series pair at depth 6. The only set that kept it to depth 7 was wny =
0.6 µm with both output pMOS pairs at 0.15 µm, which was chosen:

======  ====  ======  ======
device  type  W (µm)  L (µm)
======  ====  ======  ======
MPA     pMOS  1.2     0.13
MPB     pMOS  1.2     0.13
MPAN    pMOS  1.2     0.13
MPBN    pMOS  1.2     0.13
MNP     nMOS  0.15    0.13
MNPN    nMOS  0.15    0.13
MNY     nMOS  0.6     0.13
MNYN    nMOS  0.6     0.13
MPYA    pMOS  0.15    0.13
MPYB    pMOS  0.15    0.13
MPYNA   pMOS  0.15    0.13
MPYNB   pMOS  0.15    0.13
======  ====  ======  ======

All four p-logic pMOS sit at the row's cap of 1.2 µm, and MNP, MNPN and the
output pMOS at the kit's least width. At 400 points a cycle the chosen set
made no decision miss at schematic level, with a worst margin of 0.721 V
(fs_1p08V_125C, 1 MHz, a2b1, 11 into 01). It kept the data to depth 7 or
more at 47 of the 48 conditions, and to depth 6 at sf_1p08V_125C, 1 MHz,
a2b1, where the pcd_buf at depth 6 reached a 0 of 0.541 V against vdd/2 of
0.540 V. No mismatch sample lost its data or made a decision miss (least
margin 0.828 V, ss, 1 MHz, seed 2). The paper's form at ss_1p08V_125C
reached the same depths as the tgate form (9 up to 50 MHz, 7 at 200 MHz),
with a gate high0 of 0.299 to 0.398 V against 0.292 to 0.391 V.

Drawing
-------

The cell is 16 sites wide (7.68 × 3.78 µm, 29.03 µm²), drawn by
layout/pcd_and2.tcl on the template. The p row holds, from the left, MPYNA
and MPYNB between clk and Y_N, MPB and MPA on a shared clkb, P and clkb
diffusion, the series pair MPBN and MPAN from P_N to clkb, and MPYA and MPYB
from clk to Y. MNYN and MNY mirror each other about the cell centre in the
n rows, and MNP and MNPN mirror about the central clkb strap, so the P and
P_N straps sit symmetrically at x = 2.86 and 4.00 µm. P_N crosses over the
drain of MNP into its gate and runs under the n rows to MNYN, and P runs
under them to MNPN and MNY. The cell has no Metal2 besides its clock tracks
and no Metal3.

The largest single finger of each group that the drawing holds without
rework is 1.2 µm for wpp and wps (the p row's pFET-to-ntap spacing), 0.5 µm
for wnp, 0.8 µm for wny and 1.2 µm for the output pMOS (above 0.75 µm the
output straps run under the CLK track). The drawing was built at the top and
the bottom of each range in a scratch copy and passed Magic's rules, the
template check and signoff's drawn checks there.

``signoff extract`` gives 7.30 fF of wiring at the chosen widths. At the
first widths it gave 7.07 fF, with P at 1.167 fF and P_N at 1.073 fF in all
(P's poly run to MNY is the longer), 66 aF from P to P_N, and Y and Y_N each
about 0.17 fF to clk, with no coupling extracted between Y and Y_N.

After extraction
----------------

The drawn cell was extracted with ``signoff extract signoff/vireo.toml
pcd_and2`` and run with ``and2_study.py --cell
build/extracted/pcd_and2.spice``. Worst of the two input orders, in V; the
Y columns are the gate's own output pair, the chain columns are worst over
every pair of the chain:

=============  ===  ======  ============  =======  ======  =========  ===========  ==========  =============  ==========  ==========
corner         clk  margin  transition    Y high0  Y low1  Y return1  chain high0  chain low1  chain return1  depth a1b2  depth a2b1
=============  ===  ======  ============  =======  ======  =========  ===========  ==========  =============  ==========  ==========
tt_1p20V_25C   1    0.779   11→01 (a2b1)  0.441    1.200   0.301      0.571        1.200       0.305          9           9
tt_1p20V_25C   5    0.801   11→01 (a2b1)  0.416    1.200   0.305      0.594        1.200       0.886          9           9
tt_1p20V_25C   50   0.826   11→01 (a2b1)  0.377    1.200   0.688      0.632        1.200       1.059          7           9
tt_1p20V_25C   200  0.829   11→01 (a2b1)  0.354    1.199   0.773      0.679        0.958       1.094          7           7
ss_1p08V_125C  1    0.674   11→01 (a2b1)  0.407    1.080   0.271      0.569        1.080       0.290          7           7
ss_1p08V_125C  5    0.691   11→01 (a2b1)  0.377    1.080   0.465      0.630        1.080       0.954          7           7
ss_1p08V_125C  50   0.719   11→01 (a2b1)  0.334    1.080   0.709      0.687        0.508       1.007          7           7
ss_1p08V_125C  200  0.721   11→01 (a2b1)  0.313    1.071   0.768      0.832        0.407       0.944          6           7
fs_1p20V_25C   1    0.745   11→01 (a2b1)  0.506    1.200   0.301      0.652        1.200       0.308          8           8
fs_1p20V_25C   5    0.734   11→01 (a2b1)  0.482    1.200   0.303      0.642        1.200       0.969          8           8
fs_1p20V_25C   50   0.648   11→01 (a2b1)  0.446    1.200   0.810      0.650        1.199       1.085          7           8
fs_1p20V_25C   200  0.750   11→01 (a2b1)  0.419    1.196   0.833      0.745        0.664       1.070          7           7
fs_1p08V_125C  1    0.611   11→01 (a2b1)  0.487    1.080   0.270      0.603        1.080       0.274          7           7
fs_1p08V_125C  5    0.640   11→01 (a2b1)  0.459    1.080   0.271      0.591        1.080       0.845          7           7
fs_1p08V_125C  50   0.653   11→01 (a2b1)  0.418    1.080   0.649      0.672        1.011       1.022          7           7
fs_1p08V_125C  200  0.670   11→01 (a2b1)  0.390    1.071   0.738      0.874        0.476       0.964          6           6
sf_1p20V_25C   1    0.749   11→01 (a2b1)  0.397    1.200   0.300      0.572        1.200       0.306          9           9
sf_1p20V_25C   5    0.773   11→01 (a2b1)  0.373    1.200   0.302      0.595        1.200       0.790          9           9
sf_1p20V_25C   50   0.803   11→01 (a2b1)  0.333    1.200   0.729      0.645        1.200       0.949          7           9
sf_1p20V_25C   200  0.821   11→01 (a2b1)  0.311    1.199   0.774      0.812        1.056       1.113          7           7
sf_1p08V_125C  1    0.636   11→01 (a2b1)  0.469    1.080   0.270      0.575        1.080       0.271          7           7
sf_1p08V_125C  5    0.649   11→01 (a2b1)  0.375    1.080   0.272      0.552        1.080       0.598          7           9
sf_1p08V_125C  50   0.682   11→01 (a2b1)  0.326    1.080   0.605      0.605        1.078       0.826          7           7
sf_1p08V_125C  200  0.700   11→01 (a2b1)  0.308    1.078   0.700      0.980        0.545       0.937          6           6
=============  ===  ======  ============  =======  ======  =========  ===========  ==========  =============  ==========  ==========

The extracted cell made no decision miss in any of the 48 runs. Its worst
margin is 0.611 V (fs_1p08V_125C, 1 MHz, a2b1, after 11 into 01), about
0.1 V below the schematic's at every condition, and the winning node never
reached vdd at the clk peak. The gate's own outputs keep a highest 0 of
0.31 to 0.51 V and a lowest 1 within 9 mV of vdd. At the slow corner they
reach 0.407 V (1 MHz) and vdd − 0.009 V (200 MHz), inside the library's
stated swing of 0.48 V and vdd − 0.03 V, which signoff/vireo.toml gives
pcd_and2 as provisional levels.

These 48 runs are the whole of the claim. Outside them the extracted cell
decides A = 0, B = 1 wrongly, in all four cycles of that vector,
while its outputs keep their levels and the chain keeps the data, in probes
of 2026-12-23 through this study's decks, one pcd_buf behind the gate and a
load (not kept):

==================  =======  ======================  ============
corner              clk      pcd_buf before A and B  least margin
==================  =======  ======================  ============
tt_1p20V_25C        200 MHz  4 and 1                 −0.585 V
ss_1p08V_125C       200 MHz  4 and 1                 −0.129 V
fs, 1.08 V, 25 °C   50 MHz   2 and 1                 −0.533 V
fs, 1.08 V, 0 °C    5 MHz    2 and 1                 −0.606 V
fs, 1.08 V, 0 °C    50 MHz   2 and 1                 −0.624 V
==================  =======  ======================  ============

With A through one and B through four at 200 MHz, tt and ss, and with A
through two and B through one at fs 1.08 V 25 °C and 0 °C at the other
clocks of the sweep, it decided right (least margin 0.552 V). The misses
stand as plan:study:pcd_and2_decisions in signoff/pending. On ff silicon at
1.2 V and 125 °C with a 1 MHz clock and both inputs through one pcd_buf,
the pcd_buf before the gate already carries a 0 above vdd/2 and the gate's
own 0 reaches 0.776 V, so the data is lost; with a 5 MHz clock it is kept
(the gate's 0 at 0.51 V).

The chain behind the gate keeps the data to depth 7 or more at 43 of the 48
conditions. It loses it at depth 6, one cell short of the limit, at 200 MHz
at 1.08 V and 125 °C: ss (a1b2), fs and sf (both orders). There the 0 of
the pcd_buf at depth 6 reaches 0.55 to 0.59 V against vdd/2 of 0.54 V, and
its 1 rail is still at 0.76 to 0.96 V when clk has fallen to vdd/4, so the
next cell starts its evaluation from a late return to zero. Deeper, the 0
rails rise to 0.83 to 0.98 V and the 1 at depth 8 reaches only 0.41 to
0.74 V. The pcd_buf chain alone, fed by ideal sources, keeps all eight
stages at ss and sf_1p08V_125C and seven at fs_1p08V_125C at 200 MHz (pcd_buf
table above), so pcd_and2 at depth 3 costs two or three cells at these
conditions. The gate's own return to zero there is 0.69 to 0.77 V, close to
that of the pcd_buf at depths 2 to 4.

These five runs are misses of the limit and stand as
plan:study:pcd_and2_depth in signoff/pending. Probes of the same 12 runs
(ss, fs and sf at 1.08 V and 125 °C, 1 and 200 MHz, both orders) on
extractions of scratch drawings with one group changed, through a driver
that was not kept, did not reach depth 7 at all of them: MNY 0.4 µm gave 6
(and 6 at sf, 1 MHz), MNY 0.8 µm gave 2 at fs, 1 MHz, a1b2, MNP 0.3 µm gave
6, MPAN and MPBN 1.0 µm gave 5, and MPYA and MPYB 0.3 µm gave 6.

Mismatch, both inputs through one pcd_buf, 30 seeds:

=============  ======  =======  ====  ===============  ============  ========  =====  =======
corner         clk     samples  lost  decision misses  least margin  its seed  high0  return1
=============  ======  =======  ====  ===============  ============  ========  =====  =======
tt_1p20V_25C   1MHz    30       0     0                0.812         19        0.528  0.301
tt_1p20V_25C   5MHz    30       0     0                0.830         19        0.502  0.306
tt_1p20V_25C   50MHz   30       0     0                0.857         19        0.456  0.777
tt_1p20V_25C   200MHz  30       0     0                0.874         19        0.419  0.829
ss_1p08V_125C  1MHz    30       0     0                0.710         19        0.477  0.271
ss_1p08V_125C  5MHz    30       0     0                0.722         19        0.443  0.580
ss_1p08V_125C  50MHz   30       0     0                0.750         19        0.391  0.764
ss_1p08V_125C  200MHz  30       0     0                0.764         19        0.382  0.797
=============  ======  =======  ====  ===============  ============  ========  =====  =======

No sample lost its data within three cells or made a decision miss at either
corner or any frequency. The least margin over the 30 samples is 0.710 V (ss,
1 MHz, seed 19), and high0 is the greatest 0 over the three cells.

This holds for both inputs through one pcd_buf only. In probes of
2026-12-23 with the same seeds and one pcd_buf behind the gate (not kept),
A through two pcd_buf and B through one made seed 30 decide A = 0, B = 1
wrongly at tt and ss at 1, 5, 50 and 200 MHz (least margin −0.387 to
−0.647 V), while every output and the chain kept the data. With A through
one and B through two, the block's order, no sample of the 240 runs
mis-decided.

The return to zero behaves as in the pcd_buf chain. At 1 MHz every 1 rail
has followed clk to vdd/4 (0.27 to 0.31 V). From 50 MHz the gate's Y or Y_N
is still at 0.61 to 0.83 V, and the latest rail of the chain at 0.83 to
1.11 V, when clk falls through vdd/4. Between, the slow corner's 5 MHz runs show 0.39 to
0.47 V at the gate.

Not run for pcd_and2
--------------------

* the chain under the sign-off tool and in CI (plan:bench:chain_and2)
* wire resistance, and mismatch at the skew corners
* data streams other than the de Bruijn sequence above, and unequal input
  chains deeper than two cells but for the probes above at 200 MHz
* pcd_and2 driving pcd_and2, or any receiver but pcd_buf
* the paper's form after extraction, and at corners other than ss_1p08V_125C
* two-finger devices, and widths of the cross-coupled nMOS and output pMOS
  below the kit's least width
