# ---------------------------------------------------------------------------
# corner_slack.tcl   worst setup and hold slack at each corner
# ---------------------------------------------------------------------------
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report [format "%-8s %12s %12s" corner setup_ns hold_ns]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    if {$scene eq "NULL" || $scene eq ""} {
        close $report
        error "corner $corner is not loaded"
    }
    set setup [sta::format_time [sta::worst_slack_scene $scene max] 4]
    set hold  [sta::format_time [sta::worst_slack_scene $scene min] 4]
    puts $report [format "%-8s %12s %12s" $corner $setup $hold]
}
close $report
