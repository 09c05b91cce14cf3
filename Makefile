# ============================================================================
# Makefile: build, simulate and test the readout channel
# ============================================================================
PYTHON ?= python3
CORNER ?= typ
BUILD  := build

.PHONY: all rtl tables sim test clean

all: rtl

# ---------------------------------------------------------------- sequencer for d_cosim
rtl: $(BUILD)/rtl/spot_seq.vvp

$(BUILD)/rtl/spot_seq.vvp: rtl/spot_seq.sv rtl/spot_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s spot_seq_cosim rtl/spot_seq_cosim.sv rtl/spot_seq.sv

# ---------------------------------------------------------------- device tables
tables:
	$(PYTHON) -m spot.tables

# ---------------------------------------------------------------- tests
test: rtl
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
