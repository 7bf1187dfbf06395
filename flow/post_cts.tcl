# ----------------------------------------------------------------------------
# post_cts.tcl    timing repair on the built clock tree
# ----------------------------------------------------------------------------

# SDC_FILE is unset at this step, so the constraints come from TOBRA_SDC
set ::clock_tree_built 1
source $::env(TOBRA_SDC)
repair_timing_helper
detailed_placement
