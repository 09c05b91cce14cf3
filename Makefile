# ============================================================================
# Makefile: build, simulate and test the readout channel
# ============================================================================
PYTHON ?= python3
CORNER ?= typ
BUILD  := build

.PHONY: all rtl logic tables layout sim model datasheet crossings flow test clean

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
	env -u TEMP iverilog -g2012 -o $@ -s spot_seq_cosim rtl/spot_seq_cosim.sv rtl/spot_seq.sv

# ---------------------------------------------------------------- sequencer testbench and reset test
logic:
	$(PYTHON) -m spot.logic

# ---------------------------------------------------------------- drawn core
# The channel benches simulate each drawn block as its schematic devices with
# the wiring capacitance of Magic's extraction (spot/pex.py), so that they can
# still probe devices by name.
DRAWN := spot_integrator spot_sink

layout:
	for cell in $(DRAWN); do \
	    $(PYTHON) -m spot.layout $$cell --out $(BUILD)/layout --png $(BUILD)/layout/$$cell.png && \
	    signoff extract signoff/$$cell.toml $$cell && \
	    $(PYTHON) -m spot.pex $$cell spice/$$cell.spice $(BUILD)/extracted/$$cell.spice \
	        $(BUILD)/layout/$${cell}_pex.spice || exit 1; \
	done

# ---------------------------------------------------------------- device tables
tables:
	$(PYTHON) -m spot.tables

# ---------------------------------------------------------------- whole channel, five phases
# signoff sim exits non-zero when a row held at typ alone is judged at another
# corner, so the plot goes on whenever the bench printed its figures.
sim: rtl layout
	rm -rf $(BUILD)/signoff/spot.sim.channel
	mkdir -p $(BUILD)/sim
	signoff sim signoff/spot.toml channel --corner $(SIM_CORNER) $(SIM_TEMP) \
	    > $(BUILD)/sim/channel.log 2>&1 || true
	cat $(BUILD)/sim/channel.log
	grep -q '^channel .*ds_fullscale_v=' $(BUILD)/sim/channel.log
	$(PYTHON) -m spot.phases $(BUILD)/signoff/spot.sim.channel/spec/channel $(SIM_PNG) \
	    --title "channel, extracted integrator and sink, corner $(SIM_CORNER)$(if $(TEMP), at $(TEMP) C)"

# ---------------------------------------------------------------- model, fitted at typ
# The records take the parameter file of the bench's run, so the row's
# verdict does not stop them once the bench has printed its figures. The
# summary line shortens a long list of figures, so the run's own log is read.
MODEL_RUN := $(BUILD)/signoff/spot.sim.model/spec/model/typ

model: rtl layout
	rm -rf $(BUILD)/signoff/spot.sim.model
	mkdir -p $(BUILD)/model
	signoff sim signoff/spot.toml model --corner typ > $(BUILD)/model/model.log 2>&1 || true
	cat $(BUILD)/model/model.log
	grep -q '^gain_error_pct = ' $(MODEL_RUN)/command.log
	cp $(MODEL_RUN)/model.json $(BUILD)/model/model.json
	$(PYTHON) -m spot.records $(BUILD)/model/model.json --out $(BUILD)/model

# ---------------------------------------------------------------- datasheet from the last sign-off run
# A sign-off run is made only where its report is missing, and the generator
# refuses a report of other sources. The layout is drawn again only when it
# is missing, since the run's report holds the GDS by its hash.
DATASHEET ?= doc
CONFIGS   := spot spot_integrator spot_sink

datasheet: rtl
	test -f $(BUILD)/layout/spot_sink.gds -a -f $(BUILD)/layout/spot_integrator.gds || $(MAKE) layout
	for config in $(CONFIGS); do \
	    test -f $(BUILD)/signoff/$$config/report.json || signoff run signoff/$$config.toml || exit 1; \
	done
	$(PYTHON) -m spot.datasheet --out $(DATASHEET)

# ---------------------------------------------------------------- crossing runs, outside CI
crossings: rtl
	$(PYTHON) -m spot.crossings

# ---------------------------------------------------------------- sequencer through the stock flow
flow:
	$(PYTHON) -m spot.flow

# ---------------------------------------------------------------- tests
test: rtl
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
