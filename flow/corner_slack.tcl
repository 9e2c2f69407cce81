# Worst slack at each corner, on the extracted routed design

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $report [format "%s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $report
