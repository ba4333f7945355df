# Each corner's worst slack on its own, since the stock report gives the worst over both.
set corners_report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $corners_report "$corner setup [format %.4f [worst_slack -corner $corner -max]]"
  puts $corners_report "$corner hold [format %.4f [worst_slack -corner $corner -min]]"
}
close $corners_report
