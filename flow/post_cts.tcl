# Suklat repair after the clock tree

# Read the constraints again with the tree built, so the port budgets move to the registers' clock.
set ::clock_tree_built 1
source $::env(SUKLAT_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
