# Routed agoria_ctrl with its parasitics and constraints, for timing.tcl and power.tcl

read_liberty $::env(AGORIA_LIBERTY)
read_db $::env(AGORIA_DATABASE)
read_spef $::env(AGORIA_SPEF)

# The constraints count port delays from the built tree, and a load set after the parasitics
# is timed only once they are read again.
set ::clock_tree_built 1
read_sdc $::env(AGORIA_SDC)
read_spef $::env(AGORIA_SPEF)
