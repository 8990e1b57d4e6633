# ============================================================================
# post_cts.tcl    Timing repair against the built clock tree
# ============================================================================

# The port delays follow the tree's mean arrival, so the SDC is read again
# once the tree exists. The flow has unset SDC_FILE by now.
set ::clock_tree_built 1
source $::env(GPF_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
