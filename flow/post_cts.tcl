# read the SDC again so that port delays count from the built tree
set ::clock_tree_built 1
source $::env(SAR_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
