# steady bench at two charge tolerances, outside CI

TOLERANCE_CONFIG := tolerance/tolerance.toml
TOLERANCE_DIR := $(BUILD)/tolerance
TOLERANCE_CORNER := ff_hot
TOLERANCE_VDD := 1.98
TOLERANCE_STOP := 2.3e-6
TOLERANCE_RUNS := default tight

.PHONY: tolerance $(TOLERANCE_RUNS:%=tolerance-%)

# both runs, then their phase edges side by side
# Run it as make -j2 tolerance to keep both ngspice runs going at once.
tolerance: $(TOLERANCE_RUNS:%=tolerance-%)
	$(PYTHON) tolerance/compare_phases.py \
	  $(TOLERANCE_DIR)/default/spec/steady/$(TOLERANCE_CORNER)/phases.txt \
	  $(TOLERANCE_DIR)/tight/spec/steady_tight/$(TOLERANCE_CORNER)/phases.txt \
	  --vdd $(TOLERANCE_VDD) --stop $(TOLERANCE_STOP) --logs $(TOLERANCE_RUNS:%=$(TOLERANCE_DIR)/%.log)

# one steady run at the macro's own tolerances or at chgtol 1e-16
# A run whose rows miss still leaves its phases, so its exit code is only shown.
tolerance-default: RUN_CONFIG = $(CONFIG)
tolerance-default: RUN_BENCH = steady
tolerance-tight: RUN_CONFIG = $(TOLERANCE_CONFIG)
tolerance-tight: RUN_BENCH = steady_tight

$(TOLERANCE_RUNS:%=tolerance-%): tolerance-%: netlists
	@mkdir -p $(TOLERANCE_DIR)
	@echo "tolerance $*: $(RUN_BENCH) at $(TOLERANCE_CORNER) from $(RUN_CONFIG), started"
	@/usr/bin/time -f "cpu %U s user, %S s system, %e s elapsed" \
	  signoff sim $(RUN_CONFIG) $(RUN_BENCH) --corner $(TOLERANCE_CORNER) --samples 0 -j 1 \
	  --out $(TOLERANCE_DIR)/$* > $(TOLERANCE_DIR)/$*.log 2>&1; \
	echo "tolerance $*: exit $$?, $$(tail -n 1 $(TOLERANCE_DIR)/$*.log)"
