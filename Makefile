# ==============================================================================
# Makefile  Builds, tests and signs off the Filcount column
# ==============================================================================

SIGNOFF   ?= signoff
CONFIG    := signoff/filcount.toml
BUILD     := build
COSIM_VVP := $(BUILD)/rtl/filcount_sar_cosim.vvp
TB_VVP    := $(BUILD)/rtl/filcount_sar_tb.vvp
RTL       := rtl/filcount_sar.sv

.PHONY: all build column test test-tools test-logic test-cosim signoff crossed clean

all: build

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: $(COSIM_VVP)

$(COSIM_VVP): benches/filcount_sar_cosim.v $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ benches/filcount_sar_cosim.v $(RTL)

$(TB_VVP): rtl/filcount_sar_tb.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/filcount_sar_tb.sv $(RTL)

# ------------------------------------------------------------------------------
# Whole column at the typical corner
# ------------------------------------------------------------------------------

column: build
	$(SIGNOFF) sim $(CONFIG) count --corner tt

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: test-tools test-logic test-cosim

test-tools:
	tclsh tests/run.tcl

test-logic: $(TB_VVP)
	vvp -n $(TB_VVP) | tee $(BUILD)/rtl/filcount_sar_tb.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' $(BUILD)/rtl/filcount_sar_tb.log

test-cosim: $(COSIM_VVP)
	tclsh tests/cosim/run.tcl

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff: build
	$(SIGNOFF) run $(CONFIG)

# ------------------------------------------------------------------------------
# Crossed corners, outside CI
# ------------------------------------------------------------------------------

crossed: build
	SIGNOFF=$(SIGNOFF) tclsh tools/crossed.tcl

clean:
	rm -rf $(BUILD)
