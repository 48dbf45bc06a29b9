Design review
=============

The library plan was reviewed before any cell was drawn. Each finding is listed with the case that fails without its fix, the fix now in the design, and the test or run that covers it. A row whose cover belongs to a later step of pcd_buf names that step and stays open until the step lands.

The steps of pcd_buf are: 1 layout through the drawn checks, 2 characterisation and models, 3 energy and levels, 4 routed block.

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
     - Open, step 3 (benches/energy_pcd_buf, rows pcd_buf_energy_liberty and pcd_fa_energy_liberty).
   * - R2
     - high
     - ORFS buffers clk and clkb from the rails, and the routed check still passes.
     - DONT_BUFFER_PORTS = 1, set_dont_touch on clk, clkb and base-0 nets before repair, no SDC clock on them, and a netlist test on the final block.
     - Open, step 4 (block netlist test and the clkb buffer fault).
   * - R3
     - high
     - A generator rewrites a committed view in place, so [[rebuilt]] compares a file with itself.
     - Generators write only under build/. ``make views`` copies into lef/, lib/ and verilog/, and CI never runs it.
     - Layout and LEF now: ``[[rebuilt]]`` pairs lef/*.lef with build/lef/*.lef in the signoff run. Liberty and Verilog pairs are open, step 2.
   * - R4
     - high
     - CI exceeds 60 minutes on two cores at 7 x 7 grids for every cell.
     - 4 x 4 grids for clocked cells, many points per ngspice session, benches only inside signoff, and a measured CI budget.
     - Open, step 4 (doc/ci_budget.rst). CI prints each step's time from step 1.
   * - R5
     - high
     - A planted layout fault changes no file that signoff reads, so LVS passes on the old GDS.
     - Every fault that patches a source has a build command that regenerates the cell's GDS and LEF in the copy.
     - The fault cut_cross_node (tests/faults/cut_cross_node.patch, built by ``make -B gds lef``) drops the Metal2 jog of P_N. In the signoff run of 2026-12-22 lvs caught it (11 nets in the layout against 10 in the schematic), and the faults check runs it in every signoff run.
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
     - Open, step 2.
   * - R11
     - medium
     - The first cell's issue held about three issues of work.
     - pcd_buf is delivered in four steps.
     - The step plan above. Step 1 is this layout.
   * - R12
     - medium
     - An energy window of whole cycles rather than whole Gray periods biases the static adders.
     - Energy is integrated over whole 8-cycle periods after settling, and 7- and 9-cycle windows are refused.
     - Open, step 3 (integrator tests).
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
     - Open, step 2 and step 3 (plan:review:clock_energy_load).
   * - S5
     - The Gray stream toggles the static adder's outputs more often than random or held operands do, so the verdict can favour the pcd path at a sensor's real activity.
     - compare adds a fixed-seed random stream and a held-input stream, each integrated over its own whole periods, with a verdict for each.
     - Open, with compare (plan:review:activity).
