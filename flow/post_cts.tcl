# The port budgets count from the registers' mean clock arrival, which exists only once the tree
# is built, so the SDC is read again here and timing is repaired against it.
set ::clock_tree_built 1
source $::env(JABFWD_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
