# Routed agoria_ctrl at typical, both clocks at the reference rate

read_liberty $::env(AGORIA_LIBERTY)
read_db $::env(AGORIA_DATABASE)
read_spef $::env(AGORIA_SPEF)

# The constraints count port delays from the built tree, and a load set after the parasitics
# is timed only once they are read again.
set ::clock_tree_built 1
read_sdc $::env(AGORIA_SDC)
read_spef $::env(AGORIA_SPEF)

# In lock the divider output runs at the reference rate.
create_clock -name clk_div -period 10.0 [get_ports clk_div]
set_propagated_clock [all_clocks]

report_units
report_power -digits 6
