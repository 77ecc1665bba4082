# After the clock tree (POST_CTS_TCL, with the flow's own repair there skipped by
# SKIP_CTS_REPAIR_TIMING = 1): the SDC again with the tree built, then the flow's setup and hold
# repair on the tree's real latencies, and the cells legalised again. The flow has unset SDC_FILE
# by this step, so config.mk passes the SDC's path as SAGMAR_SDC.
set ::clock_tree_built 1
source $::env(SAGMAR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
