# Timing repair after the tree, with the port budgets read again at the built tree's arrival
set ::clock_tree_built 1
source $::env(TX_CTRL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
