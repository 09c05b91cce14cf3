# ============================================================================
# config.mk: sequencer on ihp-sg13g2 in the stock flow
# ============================================================================
export DESIGN_NAME     = spot_seq
export DESIGN_NICKNAME = spot_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SPOT_ROOT)/rtl/spot_seq.sv
export SDC_FILE           = $(SPOT_ROOT)/flow/spot_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY    = 0.55

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree by post_cts.tcl, with the SDC read
# again once the clock is propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SPOT_ROOT)/flow/post_cts.tcl
export SPOT_SDC               = $(SDC_FILE)

# ---------------------------------------------------------------- routing
# The platform's tracks miss the cells' grid, which slows the router.
export MAKE_TRACKS   = $(SPOT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SPOT_ROOT)/flow/fastroute.tcl

# Fill without decaps, so that nothing is placed after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL  = $(SPOT_ROOT)/flow/corners.tcl
