# ============================================================================
# pll_ctrl.sdc  timing constraints of the control logic
# ============================================================================

# ---------------------------------------------------------------- clocks
# In the search the divider runs at ratio 16, so FB reaches 256 MHz at the top
# of the oscillator's range, and every FB path is timed at that period even
# though lock runs near 8 ns.
set ref_period    8.0
set fb_period     3.9

# The modulator word and its reset release are stored on the falling FB edge
# from rising-edge registers, so the FB high time is the window for those
# paths. A trial of the loop bench's divider deck (schematic, clocked at
# 4 GHz) gave high times of at least 0.48 of the period at ratio 16 and 0.69
# at ratio 27 over tt, slow and fast. No CI bench prints that figure, so the
# window is kept at a quarter period, below both.
set fb_high_share 0.25
set fb_high       [expr {$fb_high_share * $fb_period}]

create_clock -name ref -period $ref_period [get_ports ref_clk]
create_clock -name fb  -period $fb_period -waveform [list 0 $fb_high] [get_ports fb_clk]

set_clock_uncertainty 0.1 [get_clocks {ref fb}]

# ---------------------------------------------------------------- modulator
# The modulator is held in reset through the search and runs only in lock.
# The shortest FB cycle there is 27 VCO periods at the top of a band, about
# 6.8 ns on a loop railed high, so paths into its data pins, from its own
# registers and from the word loaded before release, get 6.7 ns, and those to
# its falling-edge word the high time of that period. Its reset release comes
# at the search rate and keeps the plain FB clock. The flow flattens the
# design, so the registers are found by their prefix, and a name that matches
# nothing stops the run rather than leave the paths at the search period.
set lock_period 6.7

set modulator_data [get_pins -quiet {modulator.*/D modulator/*/D}]
if {[llength $modulator_data] == 0} {
    error "pll_ctrl.sdc: no modulator register found"
}
set_max_delay $lock_period                            -through $modulator_data -rise_to [get_clocks fb]
set_max_delay [expr {$fb_high_share * $lock_period}] -through $modulator_data -fall_to [get_clocks fb]

# ---------------------------------------------------------------- crossings
# REF and FB are asynchronous. Every crossing goes through a two-flop
# synchronizer or carries data held still by a handshake, so each is bounded
# by the period of the capturing clock and never checked for hold.
set_max_delay -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb]  $fb_period
set_max_delay -ignore_clock_latency -from [get_clocks fb]  -to [get_clocks ref] $fb_period
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb]  -to [get_clocks ref]

# ---------------------------------------------------------------- reset
# Reset asserts asynchronously and releases through a synchronizer in each
# clock domain.
set_false_path -from [get_ports rst_n]

# ---------------------------------------------------------------- lock
# The PFD's window flag enters through a two-flop synchronizer. The REF
# watchdog drives hold, pump_en, lock and loss from FB registers while REF is
# missing, where no REF timing applies.
set_false_path -from [get_ports miss]
set_false_path -from [get_clocks fb] -to [get_ports {hold pump_en lock loss}]

# ---------------------------------------------------------------- ports
set bus_inputs      [get_ports {write address[*] write_data[*]}]
set control_outputs [get_ports {read_data[*] bias_en hold pump_en pump_code[*] preset sel1 sel0 band[*]}]
set status_outputs  [get_ports {searching band_found lock loss cal_fail}]

set_input_delay  2.0 -clock ref $bus_inputs
set_output_delay 2.0 -clock ref $control_outputs
set_output_delay 2.0 -clock ref $status_outputs

# The word leaves on the falling edge and must stand before the next rising
# edge, where the 2/3 cells read it.
set_output_delay 1.0 -clock fb [get_ports {p[*]}]

set_load          0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]

# ---------------------------------------------------------------- derates
# The slow and fast corners carry 5 % on every cell and net delay.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
