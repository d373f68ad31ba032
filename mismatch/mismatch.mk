# mismatch spread at one corner, outside CI

MISMATCH_DIR := $(BUILD)/mismatch
MISMATCH_CORNER ?= tt
MISMATCH_JOBS ?= 3
MISMATCH_BENCHES := comparator divider steady

.PHONY: $(MISMATCH_BENCHES:%=mismatch-%)

# samples and figures of each bench
# Seeds are the sample numbers, so every run draws the same devices as the last.
mismatch-comparator: MISMATCH_SAMPLES := 64
mismatch-comparator: MISMATCH_FIGURES := offset_mv hyst_mv idd_ua delay_fall_ns delay_rise_ns delay_step_ns
mismatch-divider: MISMATCH_SAMPLES := 64
mismatch-divider: MISMATCH_FIGURES := ratio
mismatch-steady: MISMATCH_SAMPLES := 8
mismatch-steady: MISMATCH_FIGURES := vout_mean vout_start ripple_pp idd

# one bench, its samples and the nominal run, then the spread
# signoff sim exits 1 when a row is unmet, so the exit code is printed and the
# summary alone judges whether every run finished.
$(MISMATCH_BENCHES:%=mismatch-%): mismatch-%: all
	@mkdir -p $(MISMATCH_DIR)
	@echo "mismatch $*: $(MISMATCH_SAMPLES) samples and the nominal run at $(MISMATCH_CORNER), $(MISMATCH_JOBS) at once, log in $(MISMATCH_DIR)/$*.log"
	@/usr/bin/time -f "cpu %U s user, %S s system, %e s elapsed" \
	  signoff sim $(CONFIG) $* --corner $(MISMATCH_CORNER) --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) \
	  --out $(MISMATCH_DIR)/$* > $(MISMATCH_DIR)/$*.log 2>&1; \
	echo "mismatch $*: signoff exit $$?"; \
	grep '^row .* samples' $(MISMATCH_DIR)/$*.log || true
	@$(PYTHON) mismatch/spread.py $(MISMATCH_DIR)/$* $* $(MISMATCH_FIGURES) --corner $(MISMATCH_CORNER) \
	  --samples $(MISMATCH_SAMPLES) --log $(MISMATCH_DIR)/$*.log
