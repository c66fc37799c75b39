# the SDC again, so that the port budgets follow the tree
set ::clock_tree_built 1
source $::env(PITMON_SDC)

repair_timing_helper

source $::env(PITMON_PADDING)
detailed_placement
check_placement -verbose
