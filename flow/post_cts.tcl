# ----------------------------------------------------------------------------
# post_cts.tcl  port budgets against the built clock tree
# ----------------------------------------------------------------------------
# SDC_FILE is unset by this stage, so the path comes in as COUNTER_SDC.
set ::clock_tree_built 1
source $::env(COUNTER_SDC)

repair_timing_helper

detailed_placement
