# Timing repair after the clock tree

# Read the constraints again so that the port delays count from the built tree
set ::clock_tree_built 1
source $::env(DABIM_SDC)

# Repair setup and hold at both corners
repair_timing_helper

# Legalise the repaired placement
detailed_placement
check_placement -verbose
