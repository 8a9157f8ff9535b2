# WORST SLACK AT EACH CORNER
set corner_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $corner_report [format "%s setup %.4f" $corner [worst_slack -max -corner $corner]]
  puts $corner_report [format "%s hold %.4f" $corner [worst_slack -min -corner $corner]]
}
close $corner_report
