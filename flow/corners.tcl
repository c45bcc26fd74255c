# =============================================================================
# corners.tcl
# Worst slack and critical paths at each corner
# =============================================================================

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        puts $report [format "%-6s %-5s %.4f" $corner $check [worst_slack -corner $corner -$side]]
    }
}
close $report

# Critical paths
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        report_checks -corner $corner -path_delay $side -group_path_count 3 -sort_by_slack \
            -fields {slew cap input net fanout} > $::env(REPORTS_DIR)/6_paths_${corner}_${side}.rpt
    }
}
