# Hook after the stock flow's final report (POST_FINAL_REPORT_TCL): the worst setup and hold slack
# at each corner, on the routed layout with its extracted parasitics and the SDC's 5 % derate,
# one line a corner in the flow's reports. The stock report gives only the worst over corners.
set report [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]
  puts $report [format "corner %s setup_ns %.4f hold_ns %.4f" $corner $setup $hold]
}
close $report
