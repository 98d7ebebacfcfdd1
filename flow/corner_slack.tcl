# Worst setup and hold slack of each corner, in the final report's session
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [format %.4f [sta::worst_slack -max -scene $corner]]"
  puts $report "$corner hold [format %.4f [sta::worst_slack -min -scene $corner]]"
}
close $report
