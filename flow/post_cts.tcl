# the SDC again on the built tree, so that the port budgets count from the registers' mean arrival
set ::clock_tree_built 1
source $::env(COCTILE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
