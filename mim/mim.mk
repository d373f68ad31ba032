# pump capacitor coupling, the stand-in of a tool row

MIM_CONFIG := mim/coupling.toml
MIM_DIR := $(BUILD)/mim
MIM_CELLS := cp_stage cp_stage_top
MIM_BENCHES := pump_ss_cold steady_ff_hot pump_3v3_ss_cold steady_3v3_ff_hot
MIM_RUNS := $(MIM_BENCHES:%=stripped_%) $(MIM_BENCHES:%=extracted_%)

.PHONY: mim-coupling mim-netlists $(MIM_RUNS:%=mim-%)

# every run, then the figures
# Run it as make -j4 mim-coupling to keep four of its ngspice runs going at once.
mim-coupling: $(MIM_RUNS:%=mim-%)
	@$(PYTHON) mim/summary.py $(MIM_DIR) $(MIM_RUNS)

# stage netlists less the bare device's own plate coupling
# Extract again on every run, because build/extracted is not remade when a
# layout changes.
mim-netlists: netlists layout
	signoff extract $(CORE_CONFIG) $(MIM_CELLS)
	$(PYTHON) mim/strip_coupling.py $(MIM_CELLS) --source $(BUILD)/extracted --out $(MIM_DIR)

# one bench at one corner, from the stripped stages or the sign-off's extraction
mim-stripped_%: RUN_CONFIG = $(MIM_CONFIG)
mim-extracted_%: RUN_CONFIG = $(CONFIG)

$(MIM_RUNS:%=mim-%): mim-%: mim-netlists rtl
	@echo "mim $*: started"
	@run=$*; bench=$$(echo $$run | sed -E 's/^[a-z]+_(.+)_(tt|ss_cold|ff_hot)$$/\1/'); corner=$$(echo $$run | sed -E 's/^.*_(tt|ss_cold|ff_hot)$$/\1/'); \
	/usr/bin/time -f "cpu %U s user, %S s system, %e s elapsed" \
	  signoff sim $(RUN_CONFIG) $$bench --corner $$corner --samples 0 -j 1 \
	  --out $(MIM_DIR)/$$run > $(MIM_DIR)/$$run.log 2>&1; \
	code=$$?; echo $$code > $(MIM_DIR)/$$run.rc; \
	echo "mim $*: exit $$code, $$(tail -n 1 $(MIM_DIR)/$$run.log)"
