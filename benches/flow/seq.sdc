# The sequencer's constraints at the 10 MHz row clock, with a 5 % derate
current_design powdcg_seq_cells

create_clock -name clk -period 100 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Jitter of the row clock and skew to the logic that drives MODE and reads VALID, which this
# block's own tree does not see
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.2 [get_clocks clk]

# MODE comes from logic on the same clock and changes between 5 ns and 50 ns after a rising edge.
# Every output settles within 80 ns of the edge that sets it.
set_input_delay -max 50 -clock clk [get_ports mode]
set_input_delay -min 5 -clock clk [get_ports mode]
set_output_delay -max 20 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# RESET_N is asynchronous, and its release reaches the row logic through the synchroniser.
set_input_delay 0 -clock clk [get_ports reset_n]
set_false_path -from [get_ports reset_n]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
