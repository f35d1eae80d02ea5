# Timing repair after the clock tree

# Read the constraints with the tree built
set ::clock_tree_built 1
source $::env(LW_SDC_FILE)

# Repair and legalise
# Parasitics are estimated again because the SDC has just set the port loads once more.
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
