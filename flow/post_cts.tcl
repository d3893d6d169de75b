# ----------------------------------------------------------------------------
# post_cts.tcl    timing repair after the clock tree
# ----------------------------------------------------------------------------

# Sourced at the end of the flow's tree step (POST_CTS_TCL, with
# SKIP_CTS_REPAIR_TIMING = 1). Read again now, the SDC takes its port
# budgets from the registers' mean clock arrival ('signoff help timing').
# A load set by the SDC counts only from the next parasitics estimate.

set ::clock_tree_built 1
source $::env(CAL_SAR_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
