# ============================================================================
# corner_timing.tcl
# Routed slack at one Liberty corner
# ============================================================================

read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)

set ::clock_tree_built 1
read_sdc $::env(SA_CAL_SDC)
set_propagated_clock [all_clocks]

# figures
puts "timing setup [worst_slack -max]"
puts "timing hold [worst_slack -min]"

set block [ord::get_db_block]
set core  [$block getCoreArea]
set dbu   [$block getDbUnitsPerMicron]
puts "timing core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]"
