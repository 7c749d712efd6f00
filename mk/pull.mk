# ==============================================================================
# pull.mk    Sampler pull and ring drift figures, tests
# ==============================================================================

.PHONY: test-pull

test-pull:
	tests/pull/pull-test

test: test-pull
