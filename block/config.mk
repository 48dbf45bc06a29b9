# route probe of pcd_buf in ORFS with the ihp-sg13g2 platform
# VIREO is the project root and GRID one of cell, platform (see make block)
export DESIGN_NAME = vireo_block
export DESIGN_NICKNAME = vireo_block
export PLATFORM = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(VIREO)/block/vireo_block.v
export VERILOG_FILES = $(VIREO)/block/vireo_block.v
export SDC_FILE = $(VIREO)/block/vireo_block.sdc

export ADDITIONAL_LEFS = $(VIREO)/build/lef/pcd_buf.lef
export ADDITIONAL_GDS = $(VIREO)/build/gds/pcd_buf.gds

# core corner on the routing grid (0.48 um in x, 0.42 um in y); the platform's
# ring needs about 17 um outside the core and its straps a core of 54 um or more each way
export DIE_AREA = 0 0 96.0 94.5
export CORE_AREA = 19.2 18.9 76.8 75.6
export PLACE_DENSITY = 0.65

export IO_CONSTRAINTS = $(VIREO)/block/io.tcl
export PRE_FLOORPLAN_TCL = $(VIREO)/block/dont_touch.tcl
export DONT_BUFFER_PORTS = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
# report_metrics stops detail_place with a Tcl domain error on this block
export SKIP_REPORT_METRICS = 1

ifeq ($(GRID),cell)
export MAKE_TRACKS = $(VIREO)/block/tracks.tcl
export FASTROUTE_TCL = $(VIREO)/block/fastroute.tcl
endif
