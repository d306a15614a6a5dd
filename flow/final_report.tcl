# ============================================================================
# final_report.tcl  worst slack of each corner after extraction
# ============================================================================

# The stock report gives the worst over both corners together, so each
# corner is written on a line of its own for the flow bench.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $report "corner setup_ns hold_ns"
foreach corner $::env(CORNERS) {
    set setup [worst_slack -max -corner $corner]
    set hold  [worst_slack -min -corner $corner]
    puts $report [format "%-6s %9.4f %9.4f" $corner $setup $hold]
}
close $report
