# ==============================================================================
# Makefile    PEWTER build, tables and tests
# ==============================================================================

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror

MEAS_SOURCES = tools/meas/waveform.cpp
MEAS_HEADERS = tools/meas/waveform.hpp

.PHONY: all tools tables test test-meas test-vco test-drift test-ring test-loop test-pump test-power clean

all: tools

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

tools: build/bin/loopmeas

build/bin/loopmeas: tools/meas/loopmeas.cpp $(MEAS_SOURCES) $(MEAS_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools/meas -o $@ tools/meas/loopmeas.cpp $(MEAS_SOURCES)

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------

tables:
	tools/tables/make-tables build/tables

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

build/meas/meas_test: tests/meas/meas_test.cpp $(MEAS_SOURCES) $(MEAS_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools/meas -o $@ tests/meas/meas_test.cpp $(MEAS_SOURCES)

test-meas: build/meas/meas_test build/bin/loopmeas
	build/meas/meas_test
	tests/meas/cli-test build/bin/loopmeas

test-vco:
	benches/vco/test-summary

test-drift:
	benches/drift/test-drift

test-ring:
	benches/lib/test-ring

test-loop:
	benches/loop/test-settings
	benches/loop/test-vce

test-pump:
	benches/pump/test-pump

test-power:
	benches/power/test-power

test: test-meas test-vco test-drift test-ring test-loop test-pump test-power

clean:
	rm -rf build

-include mk/*.mk
