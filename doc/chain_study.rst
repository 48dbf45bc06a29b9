pcd_buf chain study
===================

The degraded levels of pcd_buf limit how many pcd stages can be cascaded, so
the device widths of the cell were chosen on a chain of eight pcd_buf stages.
The topology is the one of the power-clocked DCVSL paper, figure 6(a), with
its eight devices and nothing added. Only the widths were varied, in pairs of
true and complement devices, at L = 0.13 µm.

Every figure up to the section "After extraction" is a schematic-level
figure. The cells carry no layout parasitics, the power clocks and the first
stage's inputs are ideal sources, and the only load beyond the next stage is
2 fF on each output of the last stage. The last section runs the same bench
on the netlist that Magic extracts from the drawn cell. The chain under the
sign-off tool, at both corners with mismatch, is a later step.

Bench
-----

The bench is benches/chain_pcd.sp. Stage k drives stage k + 1, and the first
stage is fed an ideal base-0 pair (A = d·clk, A_N = (1 − d)·clk). The data
bit d follows a fixed pattern and changes only at clk minima. The measured
cycles see 0 0 1 1 0 1 0 1, which holds both values and every transition.
Two settling cycles precede the eight measured cycles. The deck writes
chain_pcd.raw, and benches/chain_pcd.py reads it and prints the levels.

In each measured cycle, d selects the rail of every stage that should be 1,
and the other rail should be 0. The evaluation half-cycle is the part of the
cycle in which clk is at or above vdd/2.

=======  ===========================================================================
figure   definition
=======  ===========================================================================
high0_k  greatest value of the 0 rail after stage k over the evaluation half-cycles
peak0_k  greatest value of the 0 rail after stage k over the whole cycles
low1_k   least peak of the 1 rail after stage k over the evaluation half-cycles
depth    first stage with high0 ≥ vdd/2, low1 ≤ vdd/2 or high0 ≥ low1, else 9
=======  ===========================================================================

peak0 is reported beside high0 because the 0 rail of a deep stage, and of
every stage at the chosen sizes, peaks while clk is still rising and is then
pulled partly back before the evaluation half-cycle. The peak depth applies
the depth rule to peak0 in place of high0.

Runs
----

The schematic tables below are transcribed from the output of one command,
run from the repository root with PDK_ROOT set to the kit's installation::

    python3 benches/chain_study.py

The driver writes its own parametrised pcd_buf, includes the kit's MOS corner
library, wraps benches/chain_pcd.sp around them and runs ngspice with one
thread per run in three worker folders under build/study/. The run of
2026-12-22 made 808 transient runs in 27 minutes on three cores of a
shared machine. A single
size set can be repeated at all four conditions with
``--sizes wpa,wnp,wny,wpy``, and a drawn cell with ``--cell NETLIST``.

======  =======  ======  ===========
corner  process  vdd     temperature
======  =======  ======  ===========
tt      tt       1.2 V   25 °C
ss      ss       1.08 V  125 °C
======  =======  ======  ===========

Both corners were run with a clock of 50 MHz and of 5 MHz.

Minimum size
------------

The architecture (vireo-carry architecture, section "Known hazard: degraded
levels") quotes a probe of a minimum-size chain (every W = 0.5 µm) at tt and
50 MHz. It gave 0.40 V after one stage, 0.65 V after four and about 0.9 V
after seven, and reported the same figures at 5 MHz and at ss 125 °C. The
same chain gave the following levels, in volts.

======  ======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =====  ==========
corner  clk     high0_1  high0_2  high0_4  high0_7  high0_8  peak0_1  peak0_2  peak0_4  peak0_7  peak0_8  depth  peak depth
======  ======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =====  ==========
tt      50 MHz  0.389    0.459    0.629    0.849    0.845    0.403    0.460    0.636    0.860    0.845    4      4
tt      5 MHz   0.433    0.498    0.647    0.886    0.926    0.445    0.501    0.657    0.931    0.926    4      4
ss      50 MHz  0.340    0.434    0.636    0.774    0.746    0.359    0.435    0.658    0.802    0.746    4      3
ss      5 MHz   0.393    0.480    0.670    0.879    0.855    0.411    0.486    0.694    0.879    0.855    3      3
======  ======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =====  ==========

At tt and 50 MHz the quoted figures are reproduced within 0.05 V (0.40, 0.64
and 0.86 V by peak0). The claim that 5 MHz and ss give the same figures is
refuted. At 5 MHz every level in the table is 0.02 to 0.11 V higher than at
50 MHz. At ss the levels after one and two stages are lower in volts, but the
limit vdd/2 is 0.54 V, so the chain fails sooner. The worst case, ss at
5 MHz, fails after three stages. A slower clock makes the hazard worse, not
better.

After eight minimum-size stages both rails peak between 0.75 and 0.95 V, and
the chain no longer carries data.

Search
------

Four width groups were searched on a fixed grid of 400 size sets. The upper
end of each group is the widest single finger that Magic's rules allow in
the 3.78 µm row: an nMOS between the tap spacing of the p-tap (gate at
0.48 µm) and the NWell edge (diffusion at most 1.44 µm) is at most 0.96 µm,
and a pMOS inside the pSD band, clear of the n-tap, at most 1.24 µm.

=====  =========  ===================  =============================
group  devices    role                 widths (µm)
=====  =========  ===================  =============================
wpa    MPA, MPAN  p-stage input pMOS   0.5, 0.75, 1.0, 1.2
wnp    MNP, MNPN  p-stage cross nMOS   0.5, 0.6, 0.7, 0.8, 0.95
wny    MNY, MNYN  n-stage input nMOS   0.5, 0.6, 0.7, 0.8, 0.95
wpy    MPY, MPYN  n-stage cross pMOS   0.5, 0.75, 1.0, 1.2
=====  =========  ===================  =============================

Every size set was run at ss with both clock frequencies, and the worse of
the two results was kept for each figure. Size sets were ranked by the
greatest depth, then by the least high0 after four stages, then by the least
high0 after eight stages. The eight best are shown. Three reach depth 6, and
every other size set fails after five stages or fewer.

=====  =====  =====  =====  =====  =======  =======  ======
wpa    wnp    wny    wpy    depth  high0_4  high0_8  low1_8
=====  =====  =====  =====  =====  =======  =======  ======
1.2    0.5    0.95   0.5    6      0.474    0.718    0.819
1.2    0.6    0.95   0.5    6      0.481    0.745    0.775
1.0    0.5    0.95   0.5    6      0.486    0.741    0.779
1.2    0.7    0.95   0.5    5      0.489    0.767    0.757
1.2    0.5    0.8    0.5    5      0.489    0.755    0.776
1.0    0.6    0.95   0.5    5      0.495    0.767    0.757
1.2    0.8    0.95   0.5    5      0.497    0.782    0.748
1.0    0.5    0.8    0.5    5      0.500    0.776    0.758
=====  =====  =====  =====  =====  =======  =======  ======

Widening either input group lowers high0 after four stages, and widening
either cross-coupled group raises it. The best set sits at the width cap of
both input groups and at the minimum of both cross groups, so the result is
bounded by the single-finger caps rather than by the search. An earlier run
of the same search assumed caps of 1.5 µm (pMOS) and 1.0 µm (nMOS), which the
drawn layout showed to be too wide. Its best set, 1.5, 0.5, 1.0, 0.5, also
reached depth 6, with high0 after four stages 0.017 V lower.

Chosen sizes
------------

======  ====  ======  ======
device  type  W (µm)  L (µm)
======  ====  ======  ======
MPA     pMOS  1.2     0.13
MPAN    pMOS  1.2     0.13
MNP     nMOS  0.5     0.13
MNPN    nMOS  0.5     0.13
MNY     nMOS  0.95    0.13
MNYN    nMOS  0.95    0.13
MPY     pMOS  0.5     0.13
MPYN    pMOS  0.5     0.13
======  ====  ======  ======

The chain at the chosen sizes gave the following levels, in volts. The depth
on a peak0 row is the peak depth.

======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
corner  clk     level  1      2      3      4      5      6      7      8      depth
======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt      50 MHz  high0  0.302  0.361  0.399  0.441  0.486  0.534  0.583  0.686  8
tt      50 MHz  peak0  0.383  0.424  0.459  0.517  0.564  0.613  0.667  0.686  6
tt      50 MHz  low1   1.200  1.200  1.200  1.200  1.200  1.200  1.200  1.198
tt      5 MHz   high0  0.354  0.402  0.444  0.479  0.515  0.552  0.590  0.677  8
tt      5 MHz   peak0  0.426  0.462  0.486  0.538  0.564  0.593  0.623  0.677  7
tt      5 MHz   low1   1.200  1.200  1.200  1.200  1.200  1.200  1.200  1.200
ss      50 MHz  high0  0.264  0.319  0.374  0.426  0.482  0.542  0.600  0.676  6
ss      50 MHz  peak0  0.341  0.390  0.440  0.508  0.562  0.640  0.673  0.676  5
ss      50 MHz  low1   1.080  1.080  1.080  1.080  1.080  1.080  1.075  0.819
ss      5 MHz   high0  0.328  0.377  0.429  0.474  0.523  0.577  0.632  0.718  6
ss      5 MHz   peak0  0.393  0.439  0.485  0.525  0.592  0.617  0.719  0.718  5
ss      5 MHz   low1   1.080  1.080  1.080  1.080  1.080  1.080  1.080  1.078
======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

Against the minimum size, the chosen sizes lower high0 after four stages at
ss from 0.636 to 0.426 V at 50 MHz and from 0.670 to 0.474 V at 5 MHz. The
failing depth rises from 3 to 6 at the slow corner and from 4 to 8 at the
typical corner. Judged on peak0, the chain fails after five stages at the
slow corner and after six at the typical corner. The 1 rail stays within
0.27 V of vdd through eight stages at every condition.

After extraction
----------------

The drawn cell was extracted by ``signoff extract signoff/vireo.toml
pcd_buf`` (Magic, wiring capacitance only, 9.1 fF in all) and the chain was
run on that netlist with::

    python3 benches/chain_study.py --cell build/extracted/pcd_buf.spice

======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
corner  clk     level  1      2      3      4      5      6      7      8      depth
======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt      50 MHz  high0  0.364  0.443  0.521  0.737  1.200  1.200  1.200  1.192  4
tt      50 MHz  low1   1.200  1.200  1.200  1.160  0.611  0.605  0.607  0.698
tt      5 MHz   high0  0.407  0.477  0.538  1.200  1.200  1.200  1.200  1.200  4
tt      5 MHz   low1   1.200  1.200  1.200  0.754  0.602  0.598  0.600  0.691
ss      50 MHz  high0  0.325  0.414  0.517  0.854  1.060  1.064  1.061  0.881  4
ss      50 MHz  low1   1.080  1.080  1.078  0.651  0.591  0.587  0.589  0.649
ss      5 MHz   high0  0.378  0.456  0.551  1.080  1.080  1.080  1.080  1.080  3
ss      5 MHz   low1   1.080  1.080  1.080  0.647  0.600  0.597  0.599  0.682
======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

peak0 equals high0 on every row and is left out. The extracted chain fails at
the fourth stage, and at the third at ss and 5 MHz, against the sixth to
eighth at schematic level. Past the failing stage the chain does not merely
degrade: the 0 rail rises to vdd and the 1 rail falls to about vdd/2, so the
data is lost.

The extracted cell is a cross-coupled pair in each stage, and it behaves as
a latch with an offset: any capacitance that P sees and P_N does not (or Y
and Y_N) biases every stage the same way. The first drawing placed the
p-stage and the n-stage side by side and gave P_N 1.20 fF to CLKB against
0.37 fF for P. Its extracted chain failed at the second stage at every
condition. The present drawing mirrors the true half onto the complement
half, so that only the two crossings differ, and balances the coupling of P
and P_N to the clocks within 5 aF. P still sees 86 aF more to VSS than P_N.

Probes on copies of the extracted netlist, each run with ``--cell`` as
above and not kept in the repository, showed how little imbalance it takes:

==================================================  ====================
change to the netlist                               depth, ss 50 / 5 MHz
==================================================  ====================
wiring capacitance removed                          6 / 6
the same, plus 80 aF from CLKB to P only            4 / 4
the same, plus 500 aF from CLKB to P only           3 / 3
wiring removed, MNP 0.51 µm wide in place of 0.5    6 / 5
present drawing, P's 86 aF extra to VSS removed     4 / 4
the same, P to P_N coupling removed as well         4 / 4
==================================================  ====================

A device mismatch acts in the same way as such an offset, as the 2 % wider
MNP shows, so the mismatch runs of a later step can lower the depth further.

Not run
-------

* the bench under the sign-off tool, mismatch samples, and the extracted
  chain with wire resistance
* the ff corner and any data pattern other than the one above
* clock frequencies other than 50 and 5 MHz
* the energy drawn from the power clocks, which grows with the wider input
  devices, and the input capacitance that the wider MPA/MPAN present to a
  driver outside the chain
* widths beyond the single-finger caps, two-finger devices, or below 0.5 µm
* receivers other than pcd_buf (ifc_stl, pcd_and2, pcd_fa; second review
  case S1)
