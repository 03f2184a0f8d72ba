#-------------------------------------------------------------------------------
# corners.tcl  worst setup and hold slack of each corner
#-------------------------------------------------------------------------------
# The stock metrics give only the worst over all corners, so each corner's
# slack is written here, in ns, after the final extraction.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $report [format "%-8s %12s %12s" corner setup_ns hold_ns]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  set setup [expr {[sta::worst_slack_scene $scene max] * 1e9}]
  set hold  [expr {[sta::worst_slack_scene $scene min] * 1e9}]
  puts $report [format "%-8s %12.4f %12.4f" $corner $setup $hold]
}
close $report
