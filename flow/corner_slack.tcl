# ============================================================================
# corner_slack.tcl    Worst slack of the routed logic at each corner
# ============================================================================
# The stock reports give the worst slack over both corners together, so
# each corner's own figure and path are written here.
set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set paths_report $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete $paths_report

set report [open $slack_report w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set slack [worst_slack -corner $corner -$side]
        puts $report [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
        report_checks -corner $corner -path_delay $side -format full_clock_expanded \
            -fields {slew cap fanout} >> $paths_report
    }
}
close $report
