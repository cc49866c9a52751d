# Timing repair after the clock tree
# The SDC's port budgets hold against the propagated clocks, so we read it again
# now that the tree is built and repair against that.
set ::clock_tree_built 1
source $::env(FENTHERM_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
