set ring_period 25.0
set frame_period 363.636
set ring_clocks {clk1 clk2 clk3 clk4 clk5}

# clocks. the falling-edge counters of each phase are timed on its own clock.
# the decimator's gated clocks are clk_frame through the kit's clock gates,
# which the timer follows and checks, so they need no clocks of their own
foreach clock $ring_clocks {
  create_clock -name $clock -period $ring_period [get_ports $clock]
}
create_clock -name clk_frame -period $frame_period [get_ports clk_frame]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ring phases are mutually asynchronous
set_clock_groups -name ring_phases -asynchronous \
  -group clk1 -group clk2 -group clk3 -group clk4 -group clk5

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets against the mean frame clock arrival
source /opt/signoff/sdc.tcl
set frame_clock [at_mean_arrival clk_frame]
set wake_inputs [get_ports {en rst_n}]
set control_inputs [get_ports {en rst_n both}]
set frame_outputs [get_ports {frame_count[*] frame_valid pre pcm[*] pcm_valid}]
set_input_delay {*}$frame_clock -max [expr {0.2 * $frame_period}] $control_inputs
set_input_delay {*}$frame_clock -min 0.0 $control_inputs
set_output_delay {*}$frame_clock -max [expr {0.2 * $frame_period}] $frame_outputs
set_output_delay {*}$frame_clock -min 0.0 $frame_outputs

# gray counts into the frame synchronisers. one bit moves per ring edge, so
# every bit must land within one ring period for the sample to stay coherent
set_max_delay -ignore_clock_latency $ring_period \
  -from [get_clocks $ring_clocks] -to [get_clocks clk_frame]
set_false_path -hold -from [get_clocks $ring_clocks] -to [get_clocks clk_frame]

# en, and rst_n through the wake gate, clear the wake synchroniser
# asynchronously and its two flops take the release, so only a bound is kept.
# pcm_valid is cleared the same way and released with a low d input
set wake_clears [get_pins {frame/wake_meta*/RESET_B frame/running*/RESET_B decimator/pcm_valid*/RESET_B}]
set_max_delay -ignore_clock_latency $frame_period -from $wake_inputs -to $wake_clears
set_false_path -hold -from $wake_inputs -to $wake_clears

# the synchronised mode holds or runs the falling-edge counters. like the
# count, the enable moves one gray bit at most, so only a bound is kept. one
# ring period puts the hold within a ring edge of the frame edge that moved it
set_max_delay -ignore_clock_latency $ring_period \
  -from [get_clocks clk_frame] -to [get_clocks $ring_clocks]
set_false_path -hold -from [get_clocks clk_frame] -to [get_clocks $ring_clocks]

# rst_n releases each ring counter on its own ring edge. the first step moves
# one gray bit, so a release next to an edge costs at most one count
set_max_delay -ignore_clock_latency $frame_period \
  -from [get_ports rst_n] -to [get_clocks $ring_clocks]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks $ring_clocks]
