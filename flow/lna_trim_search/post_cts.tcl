# ----------------------------------------------------------------------------
# post_cts.tcl    Timing repair after the clock tree
# ----------------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(SEARCH_SDC)

# estimate again, since a load set after the parasitics can be timed wrongly until then
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
