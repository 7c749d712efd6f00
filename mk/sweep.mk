# ==============================================================================
# sweep.mk    Full sampler sweep in 5 ps steps
# ==============================================================================

SWEEP_RUNS    ?= $(CURDIR)/build/sweep
SWEEP_CORNERS ?= tt slow fast

.PHONY: sweep-full

# About 40 minutes of CPU a corner, so it is run by hand and not in sign-off
sweep-full: $(CODE_BUILD)/decode
	@mkdir -p $(SWEEP_RUNS)
	for corner in $(SWEEP_CORNERS); do \
	    BENCH_RUNS=$(SWEEP_RUNS) benches/sweep/run --full $$corner > $(SWEEP_RUNS)/full-$$corner.txt || exit 1; \
	done

.PHONY: test-sweep

test-sweep:
	tests/sweep/codes-test

test: test-sweep
