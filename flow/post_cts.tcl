# port delays are taken again from the built tree before timing repair
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
