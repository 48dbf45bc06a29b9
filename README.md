# vireo-carry

vireo-carry is a cell library for IHP SG13G2 at 1.2 V. It holds power-clocked DCVSL cells after the power-clocked DCVSL paper, the interface cell that turns their clocked outputs into static levels, a static CMOS full adder as the baseline, and later the 2PASCL cells. The library exists to answer one question with measured figures: does an AC power-clocked full adder draw less energy per operation than static CMOS at 1.2 V once layout parasitics are in? Every cell is drawn by the project in Magic with the kit's tech file, extracted, and signed off. pcd_buf paints its transistors directly rather than through the kit's device generators, so that both halves of the cell mirror exactly.

## Set-up

| command | what it does |
|---|---|
| `make` | builds the library from source into build/: xschem netlists, Magic layouts (GDS) and LEF |
| `make test` | runs the unit tests, rebuilds every view, runs the template check and `signoff run signoff/vireo.toml`, and prints signoff/pending |

`make test` needs `signoff`, the sign-off command on this machine's PATH, which judges the drawn, model and specification checks. Only SIGNOFF PASS on the last line of its run is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, and `make test` fails on SIGNOFF FAIL or SIGNOFF ERROR. CI runs `.ci/run`, which installs what is missing, sets PDK=ihp-sg13g2 and calls `make test`.

Other tools are used where the machine has them: xschem 3.4.7, Magic 8.3 with the kit's tech file, KLayout with the kit's DRC deck, netgen, ngspice 45 with the kit's models. klayout-pex is not installed, so extraction is Magic's, through `signoff extract`. The kit's ngspice set-up needs PDK=ihp-sg13g2 (the machine's default is sky130A).

## Cells

| cell | function | size | state |
|---|---|---|---|
| pcd_buf | Y = A·CLK, Y_N = A_N·CLK | 5.76 × 3.78 um, 12 sites | drawn; drc, lvs, pex, lef, abutment and original pass |
| pcd_and2, pcd_fa, ifc_stl, sfa_1 | see the plan | | not drawn yet |

### pcd_buf

| port | layer | direction | meaning |
|---|---|---|---|
| A, A_N | Metal1 | input | base-0 dual-rail data, moving with CLK |
| CLK | Metal2 track, y = 2.94 um | input | power clock of the n-logic stage |
| CLKB | Metal2 track, y = 0.84 um | input | power clock of the p-logic stage, opposite phase |
| Y, Y_N | Metal1 | output | base-0 dual-rail result |
| VDD, VSS | Metal1 rails | supply | wells and taps only |

The true half (MPA, MNP, MNY, MPY) is drawn on the left and mirrored for the complement half on the right, so that P and P_N, and Y and Y_N, see the same wiring. Only the crossings of the two cross-coupled pairs differ: P crosses P_N in Metal3 at the centre, and Y crosses Y_N in poly. Widths are MPA, MPAN 1.2 um, MNY, MNYN 0.95 um and 0.5 um elsewhere, all at L = 0.13 um (doc/chain_study.rst).

| figure | value | from |
|---|---|---|
| area | 21.77 um² | signoff run of 2026-12-22 |
| wiring capacitance | 9.10 fF | same run, Magic extraction with parasitics "c" |
| chain depth, extracted | fails at stage 4 (tt), 3 to 4 (ss) | `benches/chain_study.py --cell`, doc/chain_study.rst |

The cell template is spec/template.toml: 3.78 um rows on CoreSite (0.48 um), rails, wells, taps and implants as sg13g2_stdcell, and two Metal2 clock tracks (CLKB at y = 0.84 um, CLK at y = 2.94 um) that stop 0.12 um inside each side of the cell, so that abutted cells of different clock phases never short. The router joins neighbouring tracks of one net. No other Metal2 enters the band of 0.31 um about either track. `layout/template_check.py` holds every cell to the template.

## Repository

| folder | holds |
|---|---|
| xschem/ | schematics, symbols, xschemrc and the netlist rule |
| layout/ | template.tcl, CELL.tcl, the Magic driver build.tcl and the template check |
| spec/ | template.toml |
| benches/ | SPICE benches and their post-processing |
| lef/ | committed LEF views, copied from build/lef by `make views` |
| signoff/ | vireo.toml, the locked limits and pending |
| tests/ | unit tests, cases/ (inputs written here), faults/ (planted patches) |
| doc/ | design_review.rst, chain_study.rst |

Everything generated goes into build/, which is never committed. `make views` refreshes the committed LEF after a layout change, and CI never runs it.
