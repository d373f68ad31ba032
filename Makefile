# noa-lift build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build

CELLS := cp_header cp_stage cp_stage_top cp_driver clock_gen comparator divider discharge
SCHEMATICS := $(CELLS:%=cells/%.sch)
NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)

.PHONY: all schematics netlists clean
.DELETE_ON_ERROR:

all: netlists

# schematics, typed out from the cell descriptions
schematics: $(SCHEMATICS)

cells/%.sch: cells/%.cell scripts/draw_schematic.py
	$(PYTHON) scripts/draw_schematic.py $<

# netlists from the schematics
# top_is_subckt keeps the .subckt card of a leaf, and undo_type memory lets several xschem runs start together.
netlists: $(NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)
