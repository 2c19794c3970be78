# The constraints are read again once the tree is built, so that the repair sees the port delays
# against the propagated clock.
source $::env(HAKEA_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
