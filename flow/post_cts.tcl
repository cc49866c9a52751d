# Timing repair after the clock tree
# The SDC's port budgets hold against the propagated clocks, so we read it again
# now that the tree is built and repair against that. Reading the SDC creates
# the clocks anew as ideal ones, so they are propagated again after it.
source $::env(FENTHERM_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
