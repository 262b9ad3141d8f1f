# Routed agoria_ctrl at typical, both clocks at the reference rate

source [file join [file dirname [info script]] load_routed.tcl]

# In lock the divider output runs at the reference rate.
create_clock -name clk_div -period 10.0 [get_ports clk_div]
set_propagated_clock [all_clocks]

report_units
report_power -digits 6
