Design review
=============

The library plan was reviewed before any cell was drawn. Each finding is listed with the case that fails without its fix, the fix now in the design, and the test or run that covers it. A row whose cover belongs to a later step of pcd_buf names that step and stays open until the step lands.

The steps of pcd_buf are: 1 layout through the drawn checks, 2 the stage form and drawing that keep the data through extraction and mismatch and route, 3 characterisation and models, 4 energy and levels, 5 routed block.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - Clock-source energy in CLK's internal_power is never seen by signoff's energy item, which measures only VDD and VSS.
     - Each clocked cell's energy bench prints liberty_pct against CLK and CLKB internal_power at one table point, held to 10 % by a locked spec row. The doubled-energy fault names that row.
     - For pcd_buf: benches/energy_pcd_buf, a signoff bench at both corners, prints liberty_pct, the distance of the cell's clock energy at 50 MHz (the table's 4.0967 ns, 1 fF, A and A_N alternately, inputs moving with CLK) from the rise plus fall internal_power of CLK and CLKB, and the locked row pcd_buf_energy_liberty holds it to 10 % (doc/energy.rst). tests/test_energy.py holds the Liberty reading to a hand sum (LibertyEnergy) and the distance to a case in both orders (Bench). The doubled-energy fault is open with pcd_fa (plan:fault:pcd_fa_double_energy).
   * - R2
     - high
     - ORFS buffers clk and clkb from the rails, and the routed check still passes.
     - DONT_BUFFER_PORTS = 1, set_dont_touch on clk, clkb and base-0 nets before repair, no SDC clock on them, and a netlist test on the final block.
     - block/config.mk sets DONT_BUFFER_PORTS = 1, block/dont_touch.tcl puts set_dont_touch on clk, clkb and every base-0 net before floorplan repair, and block/vireo_block.sdc defines no clock (tests/test_block.py reads the three, and test_base0_nets_kept_out_of_repair matches every net on a pcd_buf data pin of block/vireo_block.v against the dont_touch patterns). ``make block`` runs block/netlist_check.py on the final netlist in every CI run; it fails an added, missing or swapped instance and clk or clkb on any pin but CLK or CLKB (tests/test_netlist_check.py, cases buffer_on_clkb and clkb_into_buffer_pin among them). The fault clkb_buffer (tests/faults/clkb_buffer.patch) inserts an sg13g2_buf_1 on clkb in block/dont_touch.tcl, rebuilds the block and must make ``make block`` fail, and signoff's faults check caught it in the CI runs of 2026-12-23. The buffered block routes clean and passes signoff's routed check (doc/block.rst), which is the failing case of this finding.
   * - R3
     - high
     - A generator rewrites a committed view in place, so [[rebuilt]] compares a file with itself.
     - Generators write only under build/. ``make views`` copies into lef/, lib/ and verilog/, and CI never runs it.
     - ``[[rebuilt]]`` entries pair lef/*.lef, lib/vireo_*.lib and verilog/*.v (signoff/vireo.toml) and lib/kitref_*.lib (signoff/kitref.toml) with their build/ twins, which ``make char`` writes in every CI run. The fault stale_liberty (tests/faults/stale_liberty.py raises the first delay table of the committed typical Liberty by 10 %) must fail rebuilt in every signoff run of signoff/vireo.toml.
   * - R4
     - high
     - CI exceeds 60 minutes on two cores at 7 x 7 grids for every cell.
     - 4 x 4 grids for clocked cells, many points per ngspice session, benches only inside signoff, and a measured CI budget.
     - The characteriser runs every point of an arc in one ngspice session, with 4 x 4 grids for clocked cells (char/char.tcl), and benches run only as signoff [[bench]] entries. CI's log prints the time of every step of .ci/run and ``make test``, the characteriser's ngspice time for each cell and corner, each block flow step and each signoff check. doc/ci_budget.rst gives today's CI as runs times measured times, on eight cores (6 min 38 s) and pinned to two (15 min 23 s), from fresh-clone runs of commits ab6ea0e and 45fb5b4 of 2026-12-23, with pcd_and2 drawn and in the block, with every bench's runs, every fault and the characterisation sessions. Open: its projection for the release, from those times and assumed transistor counts for the cells not drawn yet, is about 2 hours on two cores, an hour over, and names the mismatch chains of pcd_and2 and pcd_fa as the first cut (plan:ci:release_budget).
   * - R5
     - high
     - A planted layout fault changes no file that signoff reads, so LVS passes on the old GDS.
     - Every fault that patches a source has a build command that regenerates the cell's GDS and LEF in the copy.
     - The fault cut_cross_node (tests/faults/cut_cross_node.patch, built by ``make -B gds lef``) drops the poly that carries P_N over MNPN's gate to its strap. The faults check runs it in every signoff run, and lvs catches it (see the signoff run named in doc/chain_study.rst).
   * - R6
     - medium
     - PHI opens before the Schmitt trigger has switched, so a held carry glitches.
     - PHI's window is fixed in spec/ against the slow corner's thresholds. adder_gray counts glitches, held to 0, and a case with PHI opening at 0.25T must fail.
     - Open, with ifc_stl and adder_gray.
   * - R7
     - medium
     - Degraded lows make ifc_stl's Schmitt input conduct for most of the cycle.
     - Interface energy is measured in the adder_gray run with D driven by the extracted pcd_fa, and the datasheet gives ifc_stl's VDD current at the stated highest 0.
     - Open, with ifc_stl.
   * - R8
     - medium
     - Delay to valid output had three different start events.
     - Every adder is timed from valid inputs to the last vdd/2 crossing of its static outputs.
     - Open, with compare.
   * - R9
     - medium
     - The adders did not see identical loads.
     - The same C_L on every output that a static consumer sees, with the dual-rail cost as a separate row.
     - Open, with compare.
   * - R10
     - medium
     - Data-pin arcs of clocked cells could not be stimulated with CLK held high.
     - Liberty function f(data)·CLK with arcs from CLK and every data pin, characterised with the data pair moving with CLK, and an own arc bench for the rising arcs.
     - pcd_buf's Liberty has function (A&CLK) and (A_N&CLK) with arcs from CLK and from each data pin, characterised with the data pair moving with CLK (char/char.tcl, doc/characterisation.rst). With pcd_buf's legal expression, vectors and stated swing in signoff/vireo.toml, signoff's logic, liberty and arcs checks pass at both corners, the falling Y arcs simulated with data and CLK together. The arcs that signoff notes as not simulated (the rising arcs and every Y_N arc) and the A_N capacitance are held by benches/arcs_pcd_buf under the spec row pcd_buf_arcs, with tests/test_arcs_pcd_buf.py.
   * - R11
     - medium
     - The first cell's issue held about three issues of work.
     - pcd_buf is delivered in steps.
     - The step plan above, five steps since the revised plan.
   * - R12
     - medium
     - An energy window of whole cycles rather than whole Gray periods biases the static adders.
     - Energy is integrated over whole 8-cycle periods after settling, and 7- and 9-cycle windows are refused.
     - benches/energy.py integrates only over whole periods of eight cycles after at least two settling cycles, and benches/energy_pcd_buf.py runs every source's figure through that rule. tests/test_energy.py, class Window: 7 and 9 cycles refused, 8 and 16 accepted, a start after one cycle refused, and a part cycle just inside and just past the tolerance.
   * - R13
     - low
     - The hazard text named the wrong node of the p-logic stage.
     - The base-1 node that should hold a 1 sags with clkb and ends near (vdd + abs(Vtp))/2.
     - Text only. The schematic chain study (doc/chain_study.rst) prints both levels of every stage.

Second review
-------------

A second reading of the plan found five more cases. Each held for the plan as written when it was read against the plan; case S3 was also checked on the drawn layout, and the others wait for parts that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - failing case
     - fix
     - covered by
   * - S1
     - The failing depth is proved for pcd_buf receivers only. ifc_stl compares one rail with a fixed threshold, so a degraded 0 that a pcd receiver still resolves can set Q to 1.
     - chain_pcd also drives ifc_stl from the last stage (with pcd_and2 and pcd_fa as last stage too) at every depth and corner, and the swing is stated with its depth and the greatest depth at which Q is correct.
     - Open, with ifc_stl (pending row plan:review:ifc_stl_depth).
   * - S2
     - PHI comes from an ideal source, so the energy that charges the PHI pins of two ifc_stl cells every cycle is in no reported figure.
     - PHI is driven through a kit buffer on its own measured supply, and that energy is added to the pcd path at every sweep point.
     - Open, with compare (plan:review:phi_energy).
   * - S3
     - Full-width clock tracks short a phase-0 cell to a phase-90 neighbour by abutment, and a phase-180 neighbour shorts clk to clkb.
     - The tracks stop 0.12 um inside each side (spec/template.toml), so abutted cells keep a 0.24 um gap, above the 0.21 um Metal2 spacing, and the router joins neighbours of one net.
     - Fixed in the template. The template check holds every cell to the inset. A one-off KLayout merge of the Metal2 of three abutted pcd_buf cells, the middle one flipped, left three separate shapes on each track with 0.24 um gaps. No extraction of abutted cells was run.
   * - S4
     - An input pin's internal_power has no load axis, so a user with another load than the table point's gets a wrong clock energy while liberty_pct passes.
     - The load-dependent part of the clock energy goes into the outputs' internal_power with related_pin CLK, indexed by transition and load, and liberty_pct is the worst error over the smallest and largest loads.
     - Open, step 3 and step 4 (plan:review:clock_energy_load).
   * - S5
     - The Gray stream toggles the static adder's outputs more often than random or held operands do, so the verdict can favour the pcd path at a sensor's real activity.
     - compare adds a fixed-seed random stream and a held-input stream, each integrated over its own whole periods, with a verdict for each.
     - Open, with compare (plan:review:activity).

Revised plan
------------

The revised plan came after the first drawing of pcd_buf had been measured. Cases M1 to M3 were measured on that drawing, and V1 to V5 were found by reading the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - failing case
     - fix
     - covered by
   * - M1
     - The drawn cell lost its data at the fourth stage after extraction (third at ss and 5 MHz).
     - Transmission-gate outputs (MPY gated by A_N, MPYN by A), and a drawing that keeps the outputs and inputs off the CLK track and apart from each other.
     - The extracted chain of doc/chain_study.rst (run of 2026-12-22, input pins 0.29 µm): all eight stages kept at 23 of the 24 nominal conditions, seven at fs 1.08 V 125 °C at 200 MHz. In CI at tt and ss, row pcd_buf_chain_depth on the signoff bench chain_pcd holds the eight-stage extracted chain to six stages at 1, 5, 50 and 200 MHz. The skew corners stay by hand (plan:bench:chain_pcd/skew).
   * - M2
     - With mos_ss_mismatch and 30 seeds at ss and 50 MHz, a two-stage extracted chain lost its data in 10 of 30 samples.
     - 30 fixed-seed samples on a four-cell chain, none lost within three stages.
     - The extracted mismatch runs of doc/chain_study.rst (same run): no sample lost at tt and ss at 1, 5, 50 and 200 MHz. In CI, row pcd_buf_chain_mismatch_depth on the signoff bench chain_pcd4 holds every one of 30 samples to three stages at both corners and the four frequencies.
   * - M3
     - A 12-cell block did not route: internal Metal2 and a Metal3 crossing blocked the pins, and the LEF clock pins included their Metal1 straps.
     - No cell Metal2 in the pin band, no Metal3 over a signal pin, clock pins as their Metal2 tracks alone, and a route probe before characterisation.
     - The routed block (block/, built by ``make block`` in every CI run, doc/block.rst): 16 pcd_buf in two chains of eight and 4 sg13g2_buf_1 on static nets, placed and routed by ORFS with the ihp-sg13g2 platform, clk and clkb from Metal2 block pins. It began as the route probe of 12 pcd_buf in two chains of six. Its detailed route ends with 0 violations, and signoff's routed check passes on it (DRC and LVS of the block, pcd_buf as now drawn). The template check counts a pin only where the technology LEF's Via1, a minimum-area Metal2 piece and Via2 fit clear of the cell's Metal2 and Metal3 on the block's grid (cases access_metal1, access_metal2 and access_metal3, each just inside and just past its spacing, in tests/test_template_check.py), and fails a clock pin with any other layer (case clock_pin_strap). Run on the first drawing, rebuilt from the project's history on 2026-12-22, the check fails Y and Y_N at every crossing (the Metal3 crossing, and the internal Metal2 at some), fails both clock pins for their Metal1 straps, and passes A and A_N at one crossing of three.
   * - V1
     - pcd_and2 and pcd_fa have no complementary input pin for a transmission-gate output.
     - Each output's pMOS side is a series and parallel network on the base-0 input pins, and the chain carries the deepest stack.
     - pcd_and2: Y has the series pMOS MPYA and MPYB on A_N and B_N from clk, and Y_N the parallel pMOS MPYNA and MPYNB on A and B (xschem/pcd_and2.sch, tests/test_chain_and2.py holds the study's cell to the schematic), and its chain study runs every transition (doc/chain_study.rst). Open with pcd_fa, whose three-device sum stack the chain must carry (plan:cell:pcd_fa).
   * - V2
     - The zero-recovery energy by ∫v·i over the delivering intervals is half of what a rail-fed driver draws.
     - Zero-recovery energy is vdd·∫max(i, 0) dt, and the integrator's hand check includes a capacitor charged from a sinusoid.
     - benches/energy.py's zero_recovery is vdd·∫max(−i, 0) dt, and energy_pcd_buf prints it for every frequency. tests/test_energy.py, case test_capacitor_zero_recovery: a 1 pF capacitor on vdd/2 (1 − cos) must give C·vdd² within 0.5 %, and ½C·vdd² is refused.
   * - V3
     - The chain ran only at 5 and 50 MHz, and the slower clock lost the data sooner.
     - The chain runs at 1, 5, 50 and 200 MHz at both corners.
     - benches/chain_study.py runs every condition at the four frequencies (doc/chain_study.rst). In CI, the signoff benches chain_pcd and chain_pcd4 run at 1, 5, 50 and 200 MHz at both corners, nominal and with 30 samples, under rows pcd_buf_chain_depth and pcd_buf_chain_mismatch_depth.
   * - V4
     - The CI budget did not count the chain with mismatch.
     - Mismatch on four-cell chains, the eight-stage chain nominal only, the reference form nominal at one corner, and the runs timed when the bench lands.
     - doc/ci_budget.rst gives the measured chain runs on four workers and on two pinned cores, and the runs and times of chain_pcd and chain_pcd4 in the CI runs of 2026-12-23 (240 mismatch runs, 529 s of runs on two cores). The release's mismatch chains of pcd_and2 and pcd_fa are projected there at 42 minutes on two cores (plan:ci:release_budget).
   * - V5
     - The skew corners, which move the p-logic stage's margin, were never run.
     - The chain runs nominal at fs and sf, at 1.2 V 25 °C and at 1.08 V 125 °C, held to the same depth.
     - doc/chain_study.rst: the skew corners at both supplies, schematic and extracted. The screen of the width search runs them too, because the slow-corner ranking alone chose widths that lost the data at sf 1.08 V 125 °C and 1 MHz.

The pcd_and2 section of the plan was read after pcd_buf had been measured. Cases M4 and M5 come from a schematic probe of pcd_and2 driven and loaded by the drawn, extracted pcd_buf, and V8 to V10 were found by reading the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - failing case
     - fix
     - covered by
   * - M4
     - pcd_and2 with the first sizes lost the data at the slow and skew corners, and with the series pair widened it lost it in 7 and 9 of 30 mismatch samples.
     - The series p-logic pair is sized against the parallel pair by a width search ranked by the worst p-logic decision margin over every transition and condition, before the drawing.
     - benches/and2_study.py (doc/chain_study.rst, runs of 2026-12-23): 60 p-logic sets and 24 output sets, each at 48 nominal conditions, ranked by the worst margin at the clk peak. The widths that the schematic was first drawn with (parallel pair 0.6 µm, series pair 1.2 µm, MNP 0.3 µm) made four decision misses at fs_1p20V_25C. The first sizes of this case were not in the grid. The chosen widths (all p-logic pMOS 1.2 µm, MNP 0.15 µm, MNY 0.6 µm, output pMOS 0.15 µm), drawn and extracted, made no decision miss at any nominal condition and lost no mismatch sample within three cells at tt and ss, 1 to 200 MHz. Open: the extracted chain keeps six cells at 43 of 48 conditions and five at 200 MHz at 1.08 V 125 °C (plan:study:pcd_and2_depth).
   * - M5
     - A 1 rail is still at up to 0.72 V when clk has fallen to vdd/4, and the next cell's precharge waits for it.
     - The chain bench reports each rail's level when clk falls through vdd/4, with no limit of its own.
     - benches/chain_pcd.py and benches/chain_and2.py report return1 and return0 of every pair at that crossing (tests/test_chain_levels.py, tests/test_chain_and2.py), and doc/chain_study.rst tabulates them for pcd_buf and for pcd_and2 per condition. In CI, the signoff benches chain_pcd and chain_pcd4 print them for pcd_buf. pcd_and2's own chain under signoff is open (plan:bench:chain_and2).
   * - V8
     - At A = B = 1 the series pair's gates carried one raised 0 only, because the input chains differed in depth.
     - Mismatch runs drive both inputs from chains of equal depth, and nominal runs use unequal chains once each way round.
     - benches/and2_study.py: the nominal runs drive A and B through one and two pcd_buf in both orders (a1b2, a2b1), the mismatch runs through one each (tests/test_chain_and2.py checks the gate's depth for each arrangement).
   * - V9
     - A mismatch sample tips the cross-coupled pair the wrong way at A = B = 1, and the outputs show only a raised 0 under the stated swing.
     - The count of p-logic decision misses is a spec row of the chain bench with a limit of 0.
     - benches/chain_and2.py reads P and P_N at every clk peak and counts a cycle whose expected winner is lower as a miss (tests/test_chain_and2.py, cases just above and below a margin of 0 in both senses). The study counts them in every run and found none in the extracted cell's 48 nominal and 240 mismatch runs. The spec row itself belongs to the chain bench under signoff, which is open (plan:bench:chain_and2).
   * - V10
     - Six pcd_buf after pcd_and2 behind input chains of one and two cells make nine cells from the ideal source.
     - Depth counts cells from the ideal source along the deeper input, and pcd_buf's rule holds unchanged.
     - benches/chain_and2.py places pcd_and2 at depth max(depth_a, depth_b) + 1 and each pcd_buf behind it one deeper, and the nominal chain ends at depth 8 with a load at depth 9, as pcd_buf's own chain (tests/test_chain_and2.py). The study holds the extracted cell to depth 7 or more, as pcd_buf_chain_depth does.

Later cases were measured on the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - failing case
     - fix
     - covered by
   * - L1
     - max_capacitance was the last load index, 40 fF, at which a receiving pcd_buf lost the data.
     - The characteriser measures it at the slow corner and 200 MHz with a receiving pcd_buf.
     - load_pcd_buf, both corners, 1 to 200 MHz.
   * - L2
     - The documents stated pcd_and2's decisions, the operating range and the Liberty's timing beyond the runs behind them.
     - Each claim names its set-up, and failing cases are stated as failing.
     - Probes of 2026-12-23 (doc/chain_study.rst, doc/characterisation.rst).
