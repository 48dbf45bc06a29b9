SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
# the technology LEF that the block flow routes with
TECH_LEF := $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef

CELLS := pcd_buf
BUILD := build

NETLISTS := $(CELLS:%=$(BUILD)/spice/%.spice)
LAYOUTS := $(CELLS:%=$(BUILD)/gds/%.gds)
ABSTRACTS := $(CELLS:%=$(BUILD)/lef/%.lef)

.PHONY: all netlist gds lef views unit template block signoff pending test clean

all: netlist gds lef

netlist: $(NETLISTS)
gds: $(LAYOUTS)
lef: $(ABSTRACTS)

include xschem/netlist.mk
include layout/layout.mk
include block/block.mk

views: lef
	mkdir -p lef
	for cell in $(CELLS); do cp $(BUILD)/lef/$$cell.lef lef/$$cell.lef; done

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

block: $(BUILD)/block/$(GRID)/6_final.odb

signoff: netlist gds lef block
	@mkdir -p $(BUILD)
	$(SIGNOFF) run signoff/vireo.toml -D grid=$(GRID) 2>&1 | tee $(BUILD)/signoff.log; \
	  status=$${PIPESTATUS[0]}; \
	  if grep -Eq '^SIGNOFF (FAIL|ERROR)' $(BUILD)/signoff.log; then exit 1; fi; \
	  tail -n 1 $(BUILD)/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	  exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# every step runs, so one failure still shows the rest and the pending list
test:
	@status=0; for step in unit all template block signoff; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$step || { status=1; echo "step $$step failed"; }; \
	  echo "step $$step took $$(( $$(date +%s) - start )) s"; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf $(BUILD)
