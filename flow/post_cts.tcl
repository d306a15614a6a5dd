# ============================================================================
# post_cts.tcl  timing repair once the clock tree is built
# ============================================================================

# The stock repair after the tree is skipped, so the constraints are read
# again with propagated clocks before repairing. SDC_FILE is unset here.
set ::clock_tree_built 1
source $::env(PROJECT_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
