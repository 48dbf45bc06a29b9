SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
# the technology LEF that the block flow routes with
TECH_LEF := $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef

CELLS := pcd_buf pcd_and2
# cells that the characteriser describes; pcd_and2's models are the next step
CHAR_CELLS := pcd_buf
KIT_CELLS := sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_xor2_1
CORNERS := typ_1p20V_25C slow_1p08V_125C
BUILD := build
# nproc alone would follow OMP_NUM_THREADS, which CI sets to 1 for ngspice
WORKERS ?= $(shell env -u OMP_NUM_THREADS nproc)

NETLISTS := $(CELLS:%=$(BUILD)/spice/%.spice)
LAYOUTS := $(CELLS:%=$(BUILD)/gds/%.gds)
ABSTRACTS := $(CELLS:%=$(BUILD)/lef/%.lef)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
KIT_EXTRACTED := $(KIT_CELLS:%=$(BUILD)/extracted/%.spice)
LIBERTY := $(CORNERS:%=$(BUILD)/lib/vireo_%.lib)
KIT_LIBERTY := $(CORNERS:%=$(BUILD)/lib/kitref_%.lib)
VERILOG := $(CHAR_CELLS:%=$(BUILD)/verilog/%.v)
CHARACTERISER := char/char.tcl char/cells.tcl char/liberty.tcl char/load.tcl char/measure.tcl char/sim.tcl

.PHONY: all netlist gds lef char views unit template block signoff datasheets pending test clean

all: netlist gds lef

netlist: $(NETLISTS)
gds: $(LAYOUTS)
lef: $(ABSTRACTS)

include xschem/netlist.mk
include layout/layout.mk
include block/block.mk

char: $(LIBERTY) $(KIT_LIBERTY) $(VERILOG)

$(EXTRACTED): $(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds $(BUILD)/spice/%.spice
	$(SIGNOFF) extract signoff/vireo.toml $*

$(KIT_EXTRACTED) &:
	$(SIGNOFF) extract signoff/kitref.toml $(KIT_CELLS)

$(BUILD)/lib/vireo_%.lib: $(CHAR_CELLS:%=$(BUILD)/extracted/%.spice) $(CHARACTERISER) signoff/vireo.toml $(CHAR_CELLS:%=lef/%.lef)
	tclsh char/char.tcl signoff/vireo.toml $* $@ -workers $(WORKERS) -cells "$(CHAR_CELLS)"

$(BUILD)/lib/kitref_%.lib: $(KIT_EXTRACTED) $(CHARACTERISER) signoff/kitref.toml
	tclsh char/char.tcl signoff/kitref.toml $* $@ -workers $(WORKERS)

$(VERILOG): $(BUILD)/lib/vireo_typ_1p20V_25C.lib char/verilog.tcl
	rm -rf $(BUILD)/verilog
	tclsh char/verilog.tcl $< $(BUILD)/verilog

views: lef char
	mkdir -p lef lib verilog
	for cell in $(CELLS); do cp $(BUILD)/lef/$$cell.lef lef/$$cell.lef; done
	cp $(LIBERTY) $(KIT_LIBERTY) lib/
	cp $(VERILOG) verilog/

unit:
	$(PYTHON) -m unittest discover -s tests -v

template: gds lef
	@status=0; for cell in $(CELLS); do \
	  for abstract in lef/$$cell.lef $(BUILD)/lef/$$cell.lef; do \
	    echo "template: $$cell ($$abstract)"; \
	    $(PYTHON) layout/template_check.py spec/template.toml $(BUILD)/gds/$$cell.gds $$abstract \
	      $(TECH_LEF) || status=1; \
	  done; \
	done; exit $$status

# the library's run, then the kit cells' run that holds the characteriser
# to the kit's own tables
signoff: netlist gds lef char block
	@mkdir -p $(BUILD)
	@status=0; for config in vireo kitref; do \
	  if [ $$config = vireo ]; then define="-D grid=$(GRID)"; else define=; fi; \
	  $(SIGNOFF) run signoff/$$config.toml $$define 2>&1 | tee $(BUILD)/signoff_$$config.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	  if grep -Eq '^SIGNOFF (FAIL|ERROR)' $(BUILD)/signoff_$$config.log; then status=1; fi; \
	  tail -n 1 $(BUILD)/signoff_$$config.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

# pages from the last signoff run of the library; doc/datasheets/ holds the
# committed copies
datasheets:
	for cell in $(CHAR_CELLS); do $(PYTHON) char/datasheet.py $$cell --run $(BUILD)/signoff/vireo \
	  --out $(BUILD)/datasheets || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# every step runs, so one failure still shows the rest and the pending list
test:
	@status=0; for step in unit all char template block signoff datasheets; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$step || { status=1; echo "step $$step failed"; }; \
	  echo "step $$step took $$(( $$(date +%s) - start )) s"; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf $(BUILD)
