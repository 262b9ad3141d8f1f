# Routed agoria_ctrl at one corner, with its parasitics

read_liberty $::env(AGORIA_LIBERTY)
read_db $::env(AGORIA_DATABASE)
read_spef $::env(AGORIA_SPEF)

# The constraints count port delays from the built tree, and a load set after the parasitics
# is timed only once they are read again.
set ::clock_tree_built 1
read_sdc $::env(AGORIA_SDC)
read_spef $::env(AGORIA_SPEF)
set_propagated_clock [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_units
check_setup -verbose
report_checks -path_delay min_max -format full_clock_expanded -digits 4
