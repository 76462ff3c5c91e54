# Repair timing on the built tree

# read the constraints again with the tree built
set ::clock_tree_built 1
source $::env(GIRTH_SDC)
estimate_parasitics -placement

# repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
