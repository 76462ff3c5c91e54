# girth_ctrl constraints

set period 125.0
set outside_pct 0.2

# conversion clock, 8 MHz
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derates, 5 percent each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# host and analog outputs
set_output_delay -clock clk -max [expr {$period * $outside_pct}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# start and osc are sampled by two-flop synchronisers and rst_n is an asynchronous reset, so none has a
# hold check against clk. A bound of a tenth of the period keeps their wires short.
set async_inputs [get_ports {start osc rst_n}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency [expr {$period / 10.0}] -from $async_inputs
set_false_path -hold -from $async_inputs
