# Control logic: timing repair on the built clock tree

# read the constraints again, now with propagated clocks
set ::clock_tree_built 1
source $::env(CTL_SDC)

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
