# ---------------------------------------------------------------------------
# post_cts.tcl  port budgets and timing repair on the built tree
# ---------------------------------------------------------------------------

# The port delays move to the mean clock arrival only once the tree exists,
# so the constraints are read again before repair.
set ::clock_tree_built 1
source $::env(RESTORE_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
