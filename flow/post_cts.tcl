# Timing repair after the clock tree

# Read the constraints again, now with propagated clocks
set ::clock_tree_built 1
source $::env(RAILSC_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
