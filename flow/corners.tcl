# ============================================================================
# corners.tcl: worst slack of the routed design at each corner
# ============================================================================
# report_worst_slack takes the worst over all corners, so the final report
# gets one line for each corner as well.
set report [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    puts $report [format "corner %s setup %.4f hold %.4f" $corner \
        [sta::time_sta_ui [sta::worst_slack_scene $scene max]] \
        [sta::time_sta_ui [sta::worst_slack_scene $scene min]]]
}
close $report
