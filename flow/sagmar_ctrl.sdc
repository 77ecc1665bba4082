# sagmar_ctrl: the 125 MHz word clock (div8's wclk) and the ports on it.
current_design sagmar_ctrl

create_clock -name wclk -period 8.0 [get_ports clk]

# once the tree is built (the flow's POST_CTS_TCL and flow/figures.tcl set ::clock_tree_built), the
# tree's own latencies
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5 % on every cell and wire delay, clock paths too: late paths 5 % slower, early ones 5 % faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# data_in, edge_in and margin_in leave cmosdes8's output flip-flops on wclk; the register bus is
# driven from flip-flops on the same clock: 0.35 ns after the edge, from a 2x buffer
set_input_delay 0.35 -clock wclk [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [delete_from_list [all_inputs] [get_ports clk]]

# every output is a flip-flop; the lines and codes go to the interpolators' and DACs' drivers
set_output_delay 0.5 -clock wclk [all_outputs]
set_load 0.01 [all_outputs]
