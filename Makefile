# noa-lift build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build
CONFIG := signoff/noa_lift.toml
CORNER ?= tt

CELLS := cp_header cp_stage cp_stage_top cp_driver clock_gen comparator divider discharge
SCHEMATICS := $(CELLS:%=cells/%.sch)
NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)
RTL := $(BUILD)/rtl/wake_seq.vvp $(BUILD)/rtl/wake_seq_gl.spice

.PHONY: all setup schematics netlists rtl test wake bench signoff check clean
.DELETE_ON_ERROR:

all: netlists rtl

# Python packages
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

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

# sequencer for d_cosim, and its gate-level netlist as kit cells
rtl: $(RTL)

$(BUILD)/rtl/wake_seq.vvp: rtl/wake_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -DCOSIM -o $@ $<

$(BUILD)/rtl/wake_seq_gl.json: rtl/wake_seq.sv rtl/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(BUILD)/rtl/synth.log -c rtl/synth.tcl

$(BUILD)/rtl/wake_seq_gl.spice: $(BUILD)/rtl/wake_seq_gl.json scripts/rtl_gl_to_spice.py
	$(PYTHON) scripts/rtl_gl_to_spice.py $< $@ --top wake_seq --subckt wake_seq_gl

# Python tests
test:
	$(PYTHON) -m pytest -v tests

# one bench at one corner, e.g. make bench BENCH=steady CORNER=ss_cold
wake: all
	signoff sim $(CONFIG) wake --corner $(CORNER) --out $(BUILD)/sim/wake_$(CORNER)

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out $(BUILD)/sim/$(BENCH)_$(CORNER)

# whole sign-off
signoff: all
	signoff run $(CONFIG)

check: all test signoff

clean:
	rm -rf $(BUILD)
