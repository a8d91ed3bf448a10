# the stock repair after the tree is skipped. The constraints are read again with
# the tree in place, so that the clocks are propagated, then both corners are repaired.
set ::clock_tree_built 1
source $::env(ENCODER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
