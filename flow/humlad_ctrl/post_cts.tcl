# Timing repair after the tree

# Read the SDC again so that the port delays count from the built tree
set ::clock_tree_built 1
source $::env(HUMLAD_CTRL_SDC)
estimate_parasitics -placement

repair_timing_helper

# Legalize the repaired cells
detailed_placement
check_placement -verbose
estimate_parasitics -placement
