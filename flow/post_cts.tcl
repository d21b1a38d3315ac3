# The SDC is read again with the tree built, so its port delays count from the registers' mean clock arrival.
set ::clock_tree_built 1
source $::env(CALIBRATION_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
