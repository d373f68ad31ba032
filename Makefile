# noa-lift build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
BUILD := build
CONFIG := signoff/noa_lift.toml
CORE_CONFIG := signoff/drawn.toml
CORNER ?= tt

CELLS := cp_header cp_stage cp_stage_top cp_driver clock_gen comparator divider discharge cp_bypass
NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)
RTL := $(BUILD)/rtl/wake_seq_gl.spice
DRAWN := cp_stage cp_stage_top cp_driver
LAYOUTS := $(DRAWN:%=$(BUILD)/layout/%.gds)

.PHONY: all setup netlists layout figures rtl flow test wake bench signoff check records datasheet clean
.DELETE_ON_ERROR:

all: netlists layout rtl

# Python packages
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# netlists from the schematics
# top_is_subckt keeps the .subckt card of a leaf, and undo_type memory lets several xschem runs start together.
netlists: $(NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

# drawn pump core, one Magic script per cell
# Each script writes the GDS named by LAYOUT_GDS and sources shared procedures from layout/.
layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl $(wildcard layout/*.tcl)
	@mkdir -p $(@D)
	cd $(@D) && LAYOUT_GDS=$(abspath $@) LAYOUT_DIR=$(abspath layout) magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $(abspath $(@D))/$*.log 2>&1 < /dev/null || { tail -20 $(abspath $(@D))/$*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# pictures of the drawn cells for the datasheet, committed
# PYTHON_EXE is the kit tools' Python, which has the klayout module.
figures: $(DRAWN:%=doc/figures/%.png)

doc/figures/%.png: $(BUILD)/layout/%.gds scripts/layout_png.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# sequencer as its gate-level netlist on kit cells
rtl: $(RTL)

$(BUILD)/rtl/wake_seq_gl.json: rtl/wake_seq.sv rtl/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(BUILD)/rtl/synth.log -c rtl/synth.tcl

$(BUILD)/rtl/wake_seq_gl.spice: $(BUILD)/rtl/wake_seq_gl.json scripts/rtl_gl_to_spice.py
	$(PYTHON) scripts/rtl_gl_to_spice.py $< $@ --top wake_seq --subckt wake_seq_gl

# sequencer through the stock OpenROAD flow, to a routed block
flow:
	flow/run.sh $(BUILD)/flow

# Python tests
test:
	$(PYTHON) -m pytest -v tests

# one bench at one corner, e.g. make bench BENCH=steady CORNER=ss_cold
wake: all
	@echo "wake: the whole macro from PD release to regulation at $(CORNER), one ngspice run, several minutes with no output until the figures"
	@echo "wake: waveforms go to $(BUILD)/sim/wake_$(CORNER)/spec/wake/$(CORNER)/vout.txt and ready.txt"
	signoff sim $(CONFIG) wake --corner $(CORNER) --out $(BUILD)/sim/wake_$(CORNER)

bench: all
	@echo "bench: $(BENCH) at $(CORNER), results and waveforms in $(BUILD)/sim/$(BENCH)_$(CORNER)/spec/$(BENCH)/"
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out $(BUILD)/sim/$(BENCH)_$(CORNER)

# whole sign-off, the drawn core first
# Each run gives its own verdict, and both must come back with exit 0.
signoff: all
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

# The MIM stand-in runs after the sign-off, so that both never share the cores.
check: all test signoff
	$(MAKE) -j4 mim-coupling

# model records over load, supply and supply frequency, outside CI
# RUN is a finished sign-off run, whose model bench left its parameters.
RUN ?= $(BUILD)/signoff/noa_lift
RECORD_CORNERS := tt ss_cold ff_hot
RUN_NAME ?= the sign-off run in $(RUN)

records:
	$(PYTHON) -m model.records $(foreach corner,$(RECORD_CORNERS),$(corner)=$(RUN)/spec/model/$(corner)/parameters.json $(corner)_3v3=$(RUN)/spec/model/$(corner)/parameters_3v3.json) --run "$(RUN_NAME)" --out doc/model_records.rst

# datasheet plots from the same run
datasheet:
	$(PYTHON) scripts/datasheet_plots.py $(RUN) --run "$(RUN_NAME)" --out doc/figures

clean:
	rm -rf $(BUILD)

# block benches at the crossings of the ranges, outside CI
-include crossings/crossings.mk

# pump runs without the doubled MIM coupling, the stand-in of a tool row
-include mim/mim.mk

# steady runs at two charge tolerances, outside CI
-include tolerance/tolerance.mk

# the clock generator against PUMP edges with no breakpoints, outside CI
-include stress/async.mk

# mismatch samples of single benches, outside CI
-include mismatch/mismatch.mk
