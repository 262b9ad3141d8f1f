# agoria_ctrl timing

source /opt/signoff/sdc.tcl

# Clocks
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]

# The divider output runs at the reference rate only in lock. Counter acquisition counts the
# free-running DCO, whose band 0 reaches 1.6 GHz, so at N = 8 the counter sees up to 200 MHz.
create_clock -name clk_div -period 5.0 [get_ports clk_div]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets from the registers' mean clock arrival
set outside [at_mean_arrival clk_ref]

# Register port and code outputs
set register_inputs [get_ports {reg_addr* reg_wdata* reg_we}]
set_input_delay {*}$outside -max 2.0 $register_inputs
set_input_delay {*}$outside -min 0.0 $register_inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Detector output
# early comes from the detector latch clocked by refd and settles at least 1 ns before the next
# reference edge.
set_input_delay {*}$outside -max 9.0 [get_ports early]
set_input_delay {*}$outside -min 0.0 [get_ports early]

# Gray count crossing
# The count reaches clk_ref through a two-stage synchroniser. Its bits must arrive within one
# divider period of each other, so the crossing keeps that bound and no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks clk_ref] 5.0
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]

# Asynchronous reset
# rst_n asserts asynchronously and is released through a synchroniser in each domain.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 5.0
set_false_path -hold -from [get_ports rst_n]
