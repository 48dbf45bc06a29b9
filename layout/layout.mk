MAGIC ?= magic
PYTHON ?= python3
MAGICRC ?= $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

# magic writes the gds and the lef in one run, so the lef follows the gds
$(BUILD)/gds/%.gds: layout/%.tcl layout/template.tcl layout/build.tcl layout/lef_cuts.py layout/template_check.py layout/pin_access.py spec/template.toml
	@mkdir -p $(BUILD)/gds $(BUILD)/lef
	@rm -f $@ $(BUILD)/lef/$*.lef
	CELL=$* BUILD=$(BUILD) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl \
	  </dev/null >$(BUILD)/gds/$*.log 2>&1 || { cat $(BUILD)/gds/$*.log >&2; exit 1; }
	@test -s $@ && test -s $(BUILD)/lef/$*.lef \
	  || { cat $(BUILD)/gds/$*.log >&2; echo "layout: magic wrote no gds or lef for $*" >&2; exit 1; }
	@$(PYTHON) layout/lef_cuts.py spec/template.toml $* $@ $(BUILD)/lef/$*.lef \
	  || { rm -f $@ $(BUILD)/lef/$*.lef; exit 1; }

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds
	@test -s $@
