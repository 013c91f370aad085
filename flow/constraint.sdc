# lane_logic constraints
current_design lane_logic

# clocks
create_clock -name REFCLK -period 10.0 [get_ports REFCLK]
create_clock -name CLK250 -period 4.0 [get_ports CLK250]

# The word clock is CLK250 divided by two on its falling edge, from the register in word_capture.
set word_divider [get_pins -of_objects [get_cells -hierarchical {*word_clock*}] -filter {direction == output}]

# With both library corners in one session, OpenSTA gives the divided clock the fast corner's
# latency up to its divider at launch and the slow corner's at capture, about 1 ns of hold that is
# not there. So the flow, which repairs with both corners loaded, sees a clock created on the
# divider with a fixed source latency between the two corners' 0.45 and 1.15 ns, and the timing
# of one corner at a time sees the divided clock itself.
if {[info exists ::one_corner] && $::one_corner} {
    create_generated_clock -name word_clock -source [get_ports CLK250] -edges {2 4 6} $word_divider
} else {
    create_clock -name word_clock -period 8.0 -waveform {2.0 6.0} $word_divider
    set_clock_latency -source 0.8 [get_clocks word_clock]
}

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5% derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# lane words
# D and E change at the lane's load edge, about 2 ns before CLK250 rises, and the lane keeps
# 1.5 ns of its own margin either side, so the logic gets the middle 1 ns of the 4 ns window.
set lane_inputs [get_ports {D[*] E[*]}]
set_input_delay -clock CLK250 -max 2.5 $lane_inputs
set_input_delay -clock CLK250 -min 1.5 $lane_inputs

# APB on REFCLK
set apb_inputs [get_ports {PSEL PENABLE PWRITE PADDR[*] PWDATA[*]}]
set_input_delay -clock REFCLK -max 2.0 $apb_inputs
set_input_delay -clock REFCLK -min 0.0 $apb_inputs
set apb_outputs [get_ports {PRDATA[*] PREADY PSLVERR}]
set_output_delay -clock REFCLK -max 2.0 $apb_outputs
set_output_delay -clock REFCLK -min 0.0 $apb_outputs

# lane controls
set_output_delay -clock REFCLK -max 2.0 [get_ports {CAL CTLE[*]}]
set_output_delay -clock REFCLK -min 0.0 [get_ports {CAL CTLE[*]}]
set lane_controls [get_ports {TRIM_D0[*] TRIM_D1[*] TRIM_E0[*] TRIM_E1[*] PID_TH[*] PID_POL[*] PIE_TH[*] PIE_POL[*]}]
set_output_delay -clock word_clock -max 2.0 $lane_controls
set_output_delay -clock word_clock -min 0.0 $lane_controls

# Reset is asserted asynchronously and released through a synchroniser in each domain, so its
# input only keeps a bound on the way to the synchronisers.
set_input_delay -clock REFCLK 0.0 [get_ports RESET_N]
set_max_delay 4.0 -ignore_clock_latency -from [get_ports RESET_N]
set_false_path -hold -from [get_ports RESET_N]

# REFCLK and the lane clocks are unrelated. Every crossing goes through a two-flop synchroniser
# or a handshake, and the Gray count of the watchdog needs its bits within one CLK250 period.
set lane_clocks [get_clocks {CLK250 word_clock}]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks REFCLK] -to $lane_clocks
set_max_delay 4.0 -ignore_clock_latency -from $lane_clocks -to [get_clocks REFCLK]
set_false_path -hold -from [get_clocks REFCLK] -to $lane_clocks
set_false_path -hold -from $lane_clocks -to [get_clocks REFCLK]
