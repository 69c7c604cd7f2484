# ============================================================================
# post_cts.tcl
# Timing repair against the built clock tree
# ============================================================================

# The port delays count from the mean arrival of the built tree, so the SDC
# is read again before repair.
set ::clock_tree_built 1
read_sdc $::env(SA_CAL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
