# Slack per corner

set report_file $::env(REPORTS_DIR)/6_corners.rpt
set report [open $report_file w]
foreach corner $::env(CORNERS) {
  puts $report "corner $corner setup_slack_ns [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $report "corner $corner hold_slack_ns [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $report

# Write the worst paths of each corner beside it
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_paths_${corner}_setup.rpt
  report_checks -path_delay min -scenes $corner -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_paths_${corner}_hold.rpt
}
