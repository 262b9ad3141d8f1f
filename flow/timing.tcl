# Routed agoria_ctrl at one corner, with its parasitics

source [file join [file dirname [info script]] load_routed.tcl]
set_propagated_clock [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_units
check_setup -verbose
report_checks -path_delay min_max -format full_clock_expanded -digits 4
