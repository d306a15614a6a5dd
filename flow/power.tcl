# ============================================================================
# power.tcl  routed logic power at the typical corner in lock
# ============================================================================

# ---------------------------------------------------------------- design
set results $::env(RESULTS_DIR)
read_liberty $::env(TYP_LIB_FILES)
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef

# ---------------------------------------------------------------- clocks
# In lock both clocks run at 125 MHz, while the constraints hold FB at the
# search rate, so FB is defined again at the REF period.
create_clock -name fb -period 8.0 [get_ports fb_clk]
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- activity
# Every input and register takes its transitions and high time from the
# locked window of the RTL simulation in lock_activity_tb.sv, which
# benches/flow.py writes to LOCK_ACTIVITY. A register whose width differs
# from the netlist's (a state re-encoded by synthesis, a bit held constant)
# is left to OpenSTA's propagation from its inputs, as are the gates and the
# gated clocks, which follow their enables.
source $::env(LOCK_ACTIVITY)

set clock_ports {ref_clk fb_clk}
foreach port [all_inputs] {
    set name [get_full_name $port]
    if {$name in $clock_ports} {
        continue
    }
    if {![dict exists $lock_bits $name]} {
        error "power.tcl: no locked activity for input $name"
    }
    lassign [dict get $lock_bits $name] density duty
    set_power_activity -input_ports $port -density $density -duty $duty
}

set groups [dict create]
foreach register [all_registers -cells -edge_triggered] {
    regsub {\$.*$} [get_full_name $register] {} bit
    regsub {\[[0-9]+\]$} $bit {} base
    dict lappend groups $base [list $bit $register]
}

set annotated  0
set propagated 0
set left       {}
dict for {base members} $groups {
    if {![dict exists $lock_widths $base] || [dict get $lock_widths $base] != [llength $members]} {
        incr propagated [llength $members]
        lappend left $base
        continue
    }
    foreach member $members {
        lassign $member bit register
        lassign [dict get $lock_bits $bit] density duty
        foreach pin [get_pins -of_objects $register -filter "direction == output"] {
            set share [expr {[string match *Q_N [get_full_name $pin]] ? 1.0 - $duty : $duty}]
            set_power_activity -pins $pin -density $density -duty $share
        }
        incr annotated
    }
}

# ---------------------------------------------------------------- report
set report $::env(REPORTS_DIR)/6_power_typ.rpt
set file [open $report w]
puts $file "corner typ library [file tail $::env(TYP_LIB_FILES)]"
puts $file "clocks ref 8.0 ns fb 8.0 ns"
puts $file "activity locked RTL simulation, window $lock_window_ns ns"
puts $file "registers_annotated $annotated"
puts $file "registers_propagated $propagated"
puts $file "propagated [lsort $left]"
close $file
report_power >> $report
