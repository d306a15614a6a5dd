# ============================================================================
# power.tcl  routed logic power at the typical corner
# ============================================================================

# ---------------------------------------------------------------- design
set results $::env(RESULTS_DIR)
read_liberty $::env(TYP_LIB_FILES)
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef

# ---------------------------------------------------------------- activity
# In lock both clocks run at 125 MHz, while the constraints hold FB at the
# search rate, so FB is defined again at the REF period.
create_clock -name fb -period 8.0 [get_ports fb_clk]
set_propagated_clock [all_clocks]

set data_activity 0.1
set_power_activity -input -activity $data_activity
set_power_activity -global -activity $data_activity

# ---------------------------------------------------------------- report
set report $::env(REPORTS_DIR)/6_power_typ.rpt
set file [open $report w]
puts $file "corner typ library [file tail $::env(TYP_LIB_FILES)]"
puts $file "clocks ref 8.0 ns fb 8.0 ns"
puts $file "data_activity $data_activity"
close $file
report_power >> $report
