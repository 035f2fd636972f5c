# ----------------------------------------------------------------------------
# timing.tcl: KLOVAN sequencer slack on the final layout
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Final layout at both corners
# ----------------------------------------------------------------------------

define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $library
}
foreach library $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $library
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# The flow extracts one set of parasitics, which both corners share.
read_spef $::env(RESULTS_DIR)/6_final.spef

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set lines {}
foreach corner {slow fast} {
  lappend lines [format "setup_%s = %.4f" $corner [worst_slack -corner $corner -max]]
  lappend lines [format "hold_%s = %.4f" $corner [worst_slack -corner $corner -min]]
}

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master isFiller] } {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
lappend lines "cells = $cells"
lappend lines [format "area = %.1f" $area]

set report [open $::env(REPORTS_DIR)/7_timing.rpt w]
foreach line $lines {
  puts $line
  puts $report $line
}
close $report
