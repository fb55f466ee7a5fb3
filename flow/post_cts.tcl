# Timing repair after the clock tree, against the SDC read again with propagated clocks
set ::clock_tree_built 1
source $::env(WHELO_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
