# Worst setup and hold slack of each corner, on the final extracted parasitics
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.4f" $corner [worst_slack -scene $corner -max]]
  puts $report [format "%s hold %.4f" $corner [worst_slack -scene $corner -min]]
}
close $report
