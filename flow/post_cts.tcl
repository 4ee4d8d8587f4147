# ----------------------------------------------------------------------
# post_cts.tcl  port budgets from the built tree, then timing repair
# ----------------------------------------------------------------------

# The flow's own repair after the tree is skipped, because the port
# budgets must first be read again against the tree's mean arrival.
set ::clock_tree_built 1
source $::env(BAND_SELECT_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
