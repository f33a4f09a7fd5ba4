current_design sequencer

# CLOCK
set clk_period 2000.0
create_clock -name clk -period $clk_period [get_ports clk]
# The clock comes from the array's controller. Hold gets less uncertainty,
# because both ends of a hold path see the same edge of the tree.
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# ref_read, frame_start and the release of rst_n come from the array's
# controller on the same clock.
set inputs [list [get_ports rst_n] [get_ports ref_read] [get_ports frame_start]]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs

# OUTPUTS
# The outputs drive the level shifters and the array's row and trim logic.
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
