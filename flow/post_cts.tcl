# cupram_seq: timing repair once the clock tree is built (POST_CTS_TCL, with
# SKIP_CTS_REPAIR_TIMING = 1), so that ports and registers are timed on the propagated tree.
set ::clock_tree_built 1
source $::env(CUPRAM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
