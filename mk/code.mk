# ==============================================================================
# code.mk    Code assembly decoder and its tests
# ==============================================================================

CODE_BUILD    := build/code
CODE_RTL      := rtl/code_assembly.sv
CODE_SOURCES  := tools/decode/steps.cpp
CODE_HEADERS  := tools/decode/steps.hpp tools/decode/assembly.hpp
VERILATOR     ?= verilator
CODE_CFLAGS   := -std=c++17 -O2 -Wall -I$(CURDIR)/tools/decode

# verilated_model PROGRAM MAIN: one Verilator build per program
define verilated_model
	@mkdir -p $(CODE_BUILD)
	$(VERILATOR) --cc --exe --build -j 1 -Wall --top-module code_assembly \
	    --Mdir $(CODE_BUILD)/$(1).obj -o $(CURDIR)/$(CODE_BUILD)/$(1) \
	    -CFLAGS "$(CODE_CFLAGS)" \
	    $(CODE_RTL) $(2) $(addprefix $(CURDIR)/,$(CODE_SOURCES)) > $(CODE_BUILD)/$(1).log
endef

.PHONY: decode test-code

decode: $(CODE_BUILD)/decode

$(CODE_BUILD)/decode: $(CODE_RTL) tools/decode/decode.cpp $(CODE_SOURCES) $(CODE_HEADERS)
	$(call verilated_model,decode,$(CURDIR)/tools/decode/decode.cpp)

$(CODE_BUILD)/code_test: $(CODE_RTL) tests/code/code_test.cpp $(CODE_SOURCES) $(CODE_HEADERS)
	$(call verilated_model,code_test,$(CURDIR)/tests/code/code_test.cpp)

test-code: $(CODE_BUILD)/code_test $(CODE_BUILD)/decode
	$(CODE_BUILD)/code_test
	tests/code/cli-test $(CODE_BUILD)/decode

tools: decode
test: test-code
