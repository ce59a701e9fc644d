# ==============================================================================
# post_cts.tcl -- port budgets and timing repair on the built tree
# ==============================================================================

set ::clock_tree_built 1
set here [file dirname [info script]]
source [file join $here constraint.sdc]
source [file join $here padding.tcl]

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
