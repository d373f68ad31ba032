# corner crossings of the block benches

CROSSING_CONFIG := crossings/crossings.toml
CROSSING_DIR := $(BUILD)/crossings
CROSSING_CORNERS := ss_cold_rc_high ff_hot_rc_low ff_hot_1v62 ss_hot ff_cold
CROSSING_BENCHES := pump pump_3v3 assist driver clock_gen clock_gen_sweep comparator divider divider_3v3 discharge header cp_bypass
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(bench)_$(corner))) steady_ff_cold

.PHONY: crossings $(CROSSING_RUNS:%=crossing-%)

# every run, then the verdict
crossings: $(CROSSING_RUNS:%=crossing-%)
	@failed=0; for run in $(CROSSING_RUNS); do \
	  code=$$(cat $(CROSSING_DIR)/$$run.rc 2>/dev/null || echo none); \
	  [ "$$code" = 0 ] || { echo "crossing $$run failed, exit $$code, see $(CROSSING_DIR)/$$run.log"; failed=1; }; \
	done; \
	$(PYTHON) crossings/summary.py $(CROSSING_DIR) $(CROSSING_RUNS) || failed=1; \
	exit $$failed

# mismatch at fast and cold, where a sample once lost its operating point
crossing-steady_ff_cold: CROSSING_SAMPLES := 8
crossing-steady_ff_cold: CROSSING_JOBS := 2

# one bench at one corner
# clock_gen_sweep is listed after clock_gen, so that the last name that a run
# starts with names its bench.
# Each run records its exit code instead of failing, so that make goes on with
# the others and the verdict above can name every failed run.
$(CROSSING_RUNS:%=crossing-%): crossing-%: netlists rtl
	@mkdir -p $(CROSSING_DIR)
	@echo "crossing $*: started"
	@run=$*; for name in $(CROSSING_BENCHES) steady; do \
	  case $$run in $${name}_*) bench=$$name; corner=$${run#$${name}_};; esac; \
	done; \
	/usr/bin/time -f "cpu %U s user, %S s system, %e s elapsed" \
	  signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner --samples $(or $(CROSSING_SAMPLES),0) \
	  -j $(or $(CROSSING_JOBS),1) --out $(CROSSING_DIR)/$* > $(CROSSING_DIR)/$*.log 2>&1; \
	code=$$?; echo $$code > $(CROSSING_DIR)/$*.rc; \
	echo "crossing $*: exit $$code, $$(tail -n 1 $(CROSSING_DIR)/$*.log)"
