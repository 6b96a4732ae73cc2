# armox_ctrl timing repair after the tree

# Read the constraints again so that the ports count from the built tree
set ::clock_tree_built 1
read_sdc $::env(ARMOX_SDC)
estimate_parasitics -placement

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
