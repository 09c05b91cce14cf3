# ============================================================================
# Makefile: build, simulate and test the readout channel
# ============================================================================
PYTHON ?= python3
CORNER ?= typ
BUILD  := build

.PHONY: all rtl tables sim test clean

# corner names of the sign-off configuration
corner_typ  := typ
corner_slow := slow_cold
corner_fast := fast_hot
SIM_CORNER   = $(or $(corner_$(CORNER)),$(CORNER))
SIM_TEMP     = $(if $(TEMP),--at temp=$(TEMP))
SIM_PNG      = $(BUILD)/sim/channel_$(CORNER)$(if $(TEMP),_$(TEMP)C).png

all: rtl

# ---------------------------------------------------------------- sequencer for d_cosim
rtl: $(BUILD)/rtl/spot_seq.vvp

$(BUILD)/rtl/spot_seq.vvp: rtl/spot_seq.sv rtl/spot_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s spot_seq_cosim rtl/spot_seq_cosim.sv rtl/spot_seq.sv

# ---------------------------------------------------------------- device tables
tables:
	$(PYTHON) -m spot.tables

# ---------------------------------------------------------------- whole channel, five phases
sim: rtl
	signoff sim signoff/spot.toml channel --corner $(SIM_CORNER) $(SIM_TEMP)
	$(PYTHON) -m spot.phases $(BUILD)/signoff/spot.sim.channel/spec/channel $(SIM_PNG) \
	    --title "channel, schematic, corner $(SIM_CORNER)$(if $(TEMP), at $(TEMP) C)"

# ---------------------------------------------------------------- tests
test: rtl
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
