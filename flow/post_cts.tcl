# ============================================================================
# post_cts.tcl: timing repair against the built clock tree
# ============================================================================
# The flow unsets SDC_FILE before this point, so the SDC comes by its own name.
set ::clock_tree_built 1
source $::env(SPOT_SDC)
repair_timing_helper
detailed_placement
