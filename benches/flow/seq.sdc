# The sequencer's constraints at the 10 MHz row clock, with a 5 % derate
current_design powdcg_seq_cells

create_clock -name clk -period 100 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# MODE settles half a row ahead of cycle 0, and the phases feed the column's buffers.
set_input_delay 20 -clock clk [all_inputs -no_clocks]
set_output_delay 20 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# RESET_N is asynchronous, and its release reaches the row logic through the synchroniser.
set_false_path -from [get_ports reset_n]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
