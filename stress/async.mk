# the clock generator against PUMP edges with no breakpoints, outside CI

ASYNC_CONFIG := stress/async.toml
ASYNC_DIR := $(BUILD)/async
ASYNC_JOBS ?= 8

.PHONY: async

# 12 runs at each corner; signoff sim exits 1 when a row is unmet, and its table says which
async: netlists
	@mkdir -p $(ASYNC_DIR)
	@echo "async: clock_gen_async at every corner, $(ASYNC_JOBS) at once, log in $(ASYNC_DIR).log"
	@/usr/bin/time -f "cpu %U s user, %S s system, %e s elapsed" \
	  signoff sim $(ASYNC_CONFIG) clock_gen_async -j $(ASYNC_JOBS) --out $(ASYNC_DIR) > $(ASYNC_DIR).log 2>&1; \
	status=$$?; cat $(ASYNC_DIR)/spec/table.md; tail -n 1 $(ASYNC_DIR).log; exit $$status
