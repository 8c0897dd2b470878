# ---------------------------------------------------------------------------
# post_cts.tcl   timing repair against the built clock tree
# ---------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(COLUMN_SDC)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
estimate_parasitics -placement
