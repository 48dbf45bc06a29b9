# route probe of the library's row cells in ORFS with the ihp-sg13g2 platform
# VIREO is the project root and GRID one of cell, platform (see make block)
export DESIGN_NAME = vireo_block
export DESIGN_NICKNAME = vireo_block
export PLATFORM = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(VIREO)/block/vireo_block.v
export VERILOG_FILES = $(VIREO)/block/vireo_block.v
export SDC_FILE = $(VIREO)/block/vireo_block.sdc

export ADDITIONAL_LEFS = $(VIREO)/build/lef/pcd_buf.lef $(VIREO)/build/lef/pcd_and2.lef
export ADDITIONAL_GDS = $(VIREO)/build/gds/pcd_buf.gds $(VIREO)/build/gds/pcd_and2.gds

# core corners on the routing grid (0.48 um in x, 0.42 um in y) and on whole
# rows from the die's origin, where the floorplan would otherwise move them
# (IFP-0028); the platform's power ring wants a core of 100 um or more, 20 um
# inside the die
export DIE_AREA = 0 0 141.12 142.38
export CORE_AREA = 20.16 22.68 120.96 120.96
export PLACE_DENSITY = 0.65

export IO_CONSTRAINTS = $(VIREO)/block/io.tcl
export PRE_FLOORPLAN_TCL = $(VIREO)/block/dont_touch.tcl
export DONT_BUFFER_PORTS = 1
export PRE_GLOBAL_ROUTE_TCL = $(VIREO)/block/spacing.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
# report_metrics stops detail_place with a Tcl domain error on this block
export SKIP_REPORT_METRICS = 1

ifeq ($(GRID),cell)
export MAKE_TRACKS = $(VIREO)/block/tracks.tcl
export FASTROUTE_TCL = $(VIREO)/block/fastroute.tcl
endif
