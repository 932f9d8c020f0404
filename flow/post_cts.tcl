# ----------------------------------------------------------------------------
# post_cts.tcl: timing repair once the clock tree is built
# ----------------------------------------------------------------------------
# The constraints are read again with the tree in place, so that the
# generated clocks and the port delays follow its latencies.
set ::clock_tree_built 1
source $::env(CTRL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
