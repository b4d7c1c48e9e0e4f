current_design notch_ctrl

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# drive and load: kit buffers outside, kit cells of the analog blocks as loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# host request, synchronous to clk
set_input_delay -clock clk -max 2.0 [get_ports conv]
set_input_delay -clock clk -min 0.1 [get_ports conv]

# outputs to the analog blocks and the host
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Asynchronous inputs, each into a two-flop synchroniser (rst_n into the reset synchroniser's
# clear): a bound on the wire, and no hold check against an unrelated edge.
set async_inputs [get_ports {rst_n trip pulse bgood}]
set_input_delay -clock clk 0.0 $async_inputs  ;# a start point for the bound only
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# 5 % on-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
