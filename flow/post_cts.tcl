# Timing repair after the clock tree

# Read the constraints again so that port budgets refer to the built tree
set ::clock_tree_built 1
source $::env(SALTA_SDC)
estimate_parasitics -placement

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
