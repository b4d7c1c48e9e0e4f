set ::clock_tree_built 1  ;# the SDC then propagates the clock
source $::env(NOTCH_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
