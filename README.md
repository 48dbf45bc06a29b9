# vireo-carry

vireo-carry is a cell library for IHP SG13G2 at 1.2 V. It holds power-clocked DCVSL cells after the power-clocked DCVSL paper, the interface cell that turns their clocked outputs into static levels, a static CMOS full adder as the baseline, and later the 2PASCL cells. The library exists to answer one question with measured figures: does an AC power-clocked full adder draw less energy per operation than static CMOS at 1.2 V once layout parasitics are in? Every cell is drawn by the project in Magic with the kit's tech file, extracted, and signed off. pcd_buf paints its transistors directly rather than through the kit's device generators, so that both halves of the cell mirror exactly.

## Set-up

| command | what it does |
|---|---|
| `make` | builds the library from source into build/: xschem netlists, Magic layouts (GDS) and LEF |
| `make test` | runs the unit tests, rebuilds every view, characterises the library and the kit's reference cells, runs the template check, places and routes the block, runs `signoff run signoff/vireo.toml` and then `signoff run signoff/kitref.toml`, writes the datasheets from the first run, and prints signoff/pending |

`make test` needs `signoff`, the sign-off command on this machine's PATH, which judges the drawn, model and specification checks. Only SIGNOFF PASS on the last line of its run is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, and `make test` fails on SIGNOFF FAIL or SIGNOFF ERROR. CI runs `.ci/run`, which installs what is missing, sets PDK=ihp-sg13g2 and calls `make test`. On fresh clones of commit 0bfece8 of 2026-12-23, run side by side, `make test` took 13 min 31 s pinned to six cores and 27 min 1 s pinned to two, and the release is projected at about two hours on two cores, over the 60-minute budget (doc/ci_budget.rst).

Other tools are used where the machine has them: xschem 3.4.7, Magic 8.3 with the kit's tech file, KLayout with the kit's DRC deck, netgen, ngspice 45 with the kit's models, and OpenROAD with OpenROAD-flow-scripts and its ihp-sg13g2 platform in $FLOW_HOME (default /opt/orfs/flow). klayout-pex is not installed, so extraction is Magic's, through `signoff extract`. The kit's ngspice set-up needs PDK=ihp-sg13g2 (the machine's default is sky130A).

## Cells

| cell | function | size | state |
|---|---|---|---|
| pcd_buf | Y = A·CLK, Y_N = A_N·CLK | 5.76 × 3.78 um, 12 sites | drawn and characterised; drc, lvs, pex, lef, abutment, original, routed, logic and liberty pass, and arcs but for Y's falling delays at 1 and 5 fF (a pending 'tool:' row, doc/characterisation.rst); its energy, chain and load benches run in signoff, with two rows pending (doc/energy.rst, doc/datasheets/pcd_buf.rst) |
| pcd_and2 | Y = A·B·CLK, Y_N = !(A·B)·CLK | 7.68 × 3.78 um, 16 sites | drawn; drc, lvs, pex, lef, abutment, original and routed pass; logic, liberty and arcs stay open until it is characterised (doc/chain_study.rst) |
| pcd_fa, ifc_stl, sfa_1 | see the plan | | not drawn yet |

The cells are shown at the tt and ss corners, and at fs and sf at 1.2 V 25 °C and 1.08 V 125 °C, with power clocks from 1 to 200 MHz. Below 1 MHz they are not shown: with a 100 kHz clock at 125 °C, and on ff silicon at 125 °C with a 1 MHz clock, the floating 0 rail leaks above vdd/2 and the data is lost (probes of 2026-12-23 of the extracted cells through the study decks of doc/chain_study.rst, not kept).

### pcd_buf

| port | layer | direction | meaning |
|---|---|---|---|
| A, A_N | Metal1, 0.29 um wide, x = 1.92 and 3.84 um | input | base-0 dual-rail data, moving with CLK |
| CLK | Metal2 track, y = 2.94 um | input | power clock of the n-logic stage |
| CLKB | Metal2 track, y = 0.84 um | input | power clock of the p-logic stage, opposite phase |
| Y, Y_N | Metal1, x = 4.80 and 0.96 um | output | base-0 dual-rail result |
| VDD, VSS | Metal1 rails | supply | wells and taps only; VDD must be at its level before clk and clkb swing, because a clock above VDD forward-biases the pMOS junctions to the n-well |

The p-logic stage (MPA, MPAN and the cross-coupled MNP, MNPN on CLKB) turns the inputs into the base-1 nodes P and P_N. Each output is a transmission gate from CLK, as the power-clocked DCVSL paper's section 3 converts it: MNY is gated by P and MPY by A_N, and MNYN by P_N and MPYN by A. The left half holds Y_N's devices and the right half, its mirror image, holds Y's, so only P and P_N cross, in poly at the centre. The cell has no Metal2 besides its clock tracks and no Metal3. Widths are MPA, MPAN 1.2 um, MNP, MNPN 0.3 um, MNY, MNYN 0.4 um and MPY, MPYN 0.15 um, all at L = 0.13 um (doc/chain_study.rst). The LEF gives CLK and CLKB as their Metal2 tracks alone, with the Metal1 straps and Via1 cuts under them as obstructions.

| figure | value | from |
|---|---|---|
| area | 21.77 um² | signoff run of 2026-12-22 |
| wiring capacitance | 5.01 fF | `signoff extract` of 2026-12-22, Magic, capacitance only |
| chain depth, extracted | all 8 stages kept at tt and ss at 1, 5, 50 and 200 MHz, and at fs and sf but for 7 at fs 1.08 V 125 °C at 200 MHz | signoff bench chain_pcd of 2026-12-23; fs and sf by `benches/chain_study.py --cell`, doc/chain_study.rst |
| mismatch, extracted | no sample of 30 lost within 3 stages, tt and ss at 1, 5, 50 and 200 MHz | signoff bench chain_pcd4 of 2026-12-23 |
| routed block | 20 pcd_buf, 1 pcd_and2 and 4 sg13g2_buf_1 in a 141.12 × 142.38 um die, 0 detailed-route violations at the twelfth iteration, DRC and LVS of the block pass; clk 126.78 um and clkb 111.78 um of routing; the routed pcd_buf chains lose the data inside (highest 0 0.79 to 0.95 V) and at the block's outputs (pending) | `make test` of 2026-12-23, signoff bench block_chain, doc/block.rst |
| max_capacitance of Y, Y_N | 11.08 and 11.02 fF (typ), 11.01 and 10.95 fF (slow): 8.75 fF of wire to VSS with a receiving pcd_buf at the slow corner and 200 MHz, plus the Liberty's A and A_N capacitance; at that load the 1 stays within 30.0 mV of vdd (slow, 200 MHz) and the receiver keeps the data at both corners and 1 to 200 MHz | lib/vireo_*.lib, `make char` of 2026-12-23; signoff bench load_pcd_buf of the same `make test`, doc/characterisation.rst |
| CLK to Y delay at 50 MHz (4.0967 ns) and 5 fF | 0.639 ns rising, 0.406 ns falling (typ); 1.125 and 1.326 ns (slow). These delays hold for inputs that follow CLK. In a pcd_buf chain the output of the second and later cells crosses vdd/2 later at every clock of the sweep, much later at 1 and 5 MHz (52.9 to 95.2 ns after CLK at 1 MHz, typ and slow), so a chain is not timed from the Liberty | lib/vireo_*.lib, `make char` of 2026-12-23; the chain by a probe of 2026-12-23 on chain_pcd's deck, not kept, doc/characterisation.rst |
| clock energy per cycle in the Liberty, smallest load | 0.52 fJ at 200 MHz to 0.05 fJ at 1 MHz (typ) | same |
| clock energy per cycle of one cell driven by a pcd_buf from ideal inputs and loaded by a further pcd_buf | 1.30 fJ at 50 MHz, 0.59 fJ at 1 MHz to 1.88 fJ at 200 MHz (typ); 20.8 to 21.5 fJ with no recovery. Cells deeper in a chain draw more | signoff bench energy_pcd_buf of 2026-12-23, doc/energy.rst |
| stated swing | highest 0 0.48 V, lowest 1 vdd − 0.03 V on Y and Y_N; the typical corner reaches 0.490 V at 1 MHz (pending) | pcd_buf's levels in signoff/vireo.toml, from chain_pcd at the slow corner (0.475 V, vdd − 0.024 V) |

### pcd_and2

| port | layer | direction | meaning |
|---|---|---|---|
| A, A_N | Metal1, x = 1.44 and 5.28 um | input | base-0 dual-rail data, moving with CLK |
| B, B_N | Metal1, x = 1.92 and 5.76 um | input | base-0 dual-rail data, moving with CLK |
| CLK | Metal2 track, y = 2.94 um | input | power clock of the output stage |
| CLKB | Metal2 track, y = 0.84 um | input | power clock of the p-logic stage, opposite phase |
| Y, Y_N | Metal1, x = 6.72 and 0.96 um | output | base-0 dual-rail result |
| VDD, VSS | Metal1 rails | supply | wells and taps only; VDD must be at its level before clk and clkb swing, because a clock above VDD forward-biases the pMOS junctions to the n-well |

The p-logic stage on CLKB holds P = A·B through the parallel pMOS MPA and MPB and P_N = !(A·B) through the series pMOS MPAN and MPBN, with the cross-coupled MNP and MNPN. Y is MNY (gate P) with the series pMOS MPYA and MPYB on A_N and B_N from CLK, and Y_N is MNYN (gate P_N) with the parallel pMOS MPYNA and MPYNB on A and B. Widths are MPA, MPB, MPAN, MPBN 1.2 um, MNP, MNPN 0.15 um, MNY, MNYN 0.6 um and the four output pMOS 0.15 um, all at L = 0.13 um, from the sizing study of doc/chain_study.rst. The cell has no Metal2 besides its clock tracks and no Metal3.

| figure | value | from |
|---|---|---|
| area | 29.03 um² | signoff run of 2026-12-23 |
| wiring capacitance | 7.30 fF | `signoff extract` of 2026-12-23, Magic, capacitance only |
| p-logic decision, extracted | no miss in 48 nominal runs: tt and ss, fs and sf at 1.2 V 25 °C and 1.08 V 125 °C, 1 to 200 MHz, A and B through one and two pcd_buf in both orders; worst margin 0.611 V at fs 1.08 V 125 °C, 1 MHz. It decides A = 0, B = 1 wrongly, with its outputs at their levels, at 200 MHz at tt and ss with A through four pcd_buf and B through one, and at fs 1.08 V with A through two and B through one at 25 °C (50 MHz) and 0 °C (5 and 50 MHz) (pending) | `benches/and2_study.py --cell` of 2026-12-23; the wrong decisions by probes of 2026-12-23 through its decks, not kept, doc/chain_study.rst |
| chain depth, extracted | the data kept for six cells or more at 43 of 48 conditions, five cells at 200 MHz at 1.08 V 125 °C (ss, fs, sf; pending) | same |
| mismatch, extracted | with both inputs through one pcd_buf, no sample of 30 lost or mis-decided within 3 cells, tt and ss at 1, 5, 50 and 200 MHz. With A through two pcd_buf and B through one, one sample of the 30 decides A = 0, B = 1 wrongly at each of those points, with the outputs right; with A through one and B through two, as in the block, none does (pending) | same |
| levels of Y and Y_N, extracted | highest 0 0.407 V and lowest 1 vdd − 0.009 V at the slow corner; 0.31 to 0.51 V and within 9 mV of vdd over all corners | same |
| routed block | one pcd_and2 behind pcd_buf chains of one and two cells and ahead of a further pcd_buf; the path keeps the data to the block's pins y2 and y2_n (highest 0 0.38 to 0.47 V) at both corners and 1 to 200 MHz | `make test` of 2026-12-23, signoff bench block_chain, doc/block.rst |

The cell template is spec/template.toml: 3.78 um rows on CoreSite (0.48 um), rails, wells, taps and implants as sg13g2_stdcell, and two Metal2 clock tracks (CLKB at y = 0.84 um, CLK at y = 2.94 um) that stop 0.12 um inside each side of the cell, so that abutted cells of different clock phases never short. The router joins neighbouring tracks of one net. No other Metal2 enters the band of 0.31 um about either track. `layout/template_check.py` holds every cell to the template, and holds the LEF to clock pins that are their Metal2 tracks alone. It counts a signal pin only where, at a crossing of the block's routing grid (0.48 um in x, 0.42 um in y, from the cell origin), one of the kit technology LEF's single-cut Via1 has its Metal1 clear of the cell's other Metal1, and a Via2 and a Metal2 piece of the minimum area fit clear of the cell's Metal2 and Metal3 (layout/pin_access.py). The LEF's size, site and rails are judged by signoff's lef check.

## Characterisation

`make char` runs the project's characteriser, char/char.tcl, for the cells that it describes (CHAR_CELLS in the Makefile, pcd_buf today), on the netlists of `signoff extract`, and writes build/lib/vireo_typ_1p20V_25C.lib and build/lib/vireo_slow_1p08V_125C.lib for the library, build/lib/kitref_*.lib for the kit's sg13g2_inv_1, sg13g2_buf_1, sg13g2_nand2_1 and sg13g2_xor2_1, and build/verilog/pcd_buf.v from the typical Liberty. Clocked cells are characterised with the data pair moving with CLK on a 4 × 4 grid whose transitions are those of a sinusoidal power clock at 200, 50, 5 and 1 MHz. A clocked output's max_capacitance is searched for (char/load.tcl): the largest wire to VSS with which it drives a receiving pcd_buf and keeps its 1 within the stated swing at the slow corner and 200 MHz, plus the Liberty's capacitance of the receiver's pin. signoff/kitref.toml holds the characteriser to the kit's own tables. The method and results are in doc/characterisation.rst.

## Energy and levels

Four signoff benches run pcd_buf's extracted netlist at both corners. energy_pcd_buf measures the energy that clk and clkb deliver per cycle at 1, 5, 10, 50 and 200 MHz, over one whole data period of eight cycles after two settling cycles, by .meas integ and again by numpy on the raw waveform (benches/energy.py), and compares the Liberty's internal_power of CLK and CLKB with a cell driven as the characteriser drives it. chain_pcd runs eight chained cells, each loaded by a further one, at 1, 5, 50 and 200 MHz and prints each stage's levels, its return to zero and the failing depth. chain_pcd4 runs three stages with 30 fixed-seed mismatch samples. load_pcd_buf (benches/load_pcd_buf.py) loads Y and Y_N to the Liberty's max_capacitance, a receiving pcd_buf and wire to VSS, at 1, 5, 50 and 200 MHz, holds the loaded pair to the stated swing and both cells to their function, and requires 1.1 times the limit to miss the stated 1 at the slow corner and 200 MHz. Their rows are in signoff/vireo.toml and the method and results in doc/energy.rst. `make datasheets` writes build/datasheets/CELL.rst with char/datasheet.py from the last run of signoff/vireo.toml, and doc/datasheets/ holds the committed pages.

## Routed block

block/ places and routes the library's block through OpenROAD-flow-scripts with the ihp-sg13g2 platform: two chains of eight pcd_buf (Y and Y_N into the next A and A_N) and a pcd_and2 behind chains of one and two pcd_buf and ahead of a further one, on clk and clkb from Metal2 block pins, with two static chains of two sg13g2_buf_1 in the same rows. `make block` runs the flow once from a clean folder under build/block/, prints each step's time and the detailed-route violations per iteration, and leaves 6_final.odb and 6_final.gds in build/block/cell/, which signoff's routed check reads. It then runs block/netlist_check.py, which requires the final netlist to hold exactly the instances of block/vireo_block.v besides fill cells and clk and clkb to reach only CLK and CLKB pins, and block/wire_report.py, which prints the die, the cells and the routed length of every layer, for all nets and for clk and clkb, and fails when they disagree with the detailed router's own report. The flow never buffers the power clocks (DONT_BUFFER_PORTS = 1, set_dont_touch on clk, clkb and the base-0 nets, no SDC clock), and the fault clkb_buffer plants a kit buffer on clkb that the netlist check must catch. The base-0 nets keep 0.6 um from other wires (block/spacing.tcl). `make block` also extracts the routed block with Magic (block/extract.tcl), and the signoff bench block_chain simulates that netlist: pcd_and2's path keeps the data to its pins, but the two pcd_buf chains lose it inside and at their outputs at every corner and frequency, and four rows stand open. The bench also holds the load of every base-0 net to the driving output's max_capacitance (row block_chain_load). The floorplan, settings and figures are in doc/block.rst. `make block GRID=platform` runs the same block on the platform's track grid, and `signoff run signoff/vireo.toml --only routed -D grid=platform` judges it.

## Repository

| folder | holds |
|---|---|
| xschem/ | schematics, symbols, xschemrc and the netlist rule |
| layout/ | template.tcl, CELL.tcl, the Magic driver build.tcl, lef_cuts.py (adds the Via1 cuts to the LEF obstructions), the template check and pin_access.py |
| spec/ | template.toml |
| benches/ | SPICE benches, their post-processing, the energy integrator, the chain study drivers of pcd_buf (chain_study.py) and pcd_and2 (and2_study.py, with its chain bench chain_and2.py) |
| block/ | the block's netlist, SDC, ORFS configuration, flow Tcl, block.mk, the final-netlist check and the wire report |
| char/ | the characteriser (char.tcl, with the cell descriptions, decks, measurements and Liberty writer beside it), the Verilog generator verilog.tcl and the datasheet generator datasheet.py |
| lef/, lib/, verilog/ | committed LEF, Liberty and Verilog views, copied from build/ by `make views` |
| signoff/ | vireo.toml for the library, kitref.toml for the kit's reference cells, the locked limits and pending |
| tests/ | unit tests, cases/ (inputs written here), faults/ (planted patches) |
| doc/ | design_review.rst, chain_study.rst, characterisation.rst, energy.rst, block.rst, ci_budget.rst, and the generated datasheets/ |

Everything generated goes into build/, which is never committed. `make views` refreshes the committed LEF, Liberty and Verilog after a change to a layout, a netlist or the characteriser, and CI never runs it. signoff's rebuilt check fails a committed view that differs from the one just built.
