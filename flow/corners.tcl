# Worst slack and path of each corner, beside the final report
set corner_report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $min_max]]
    puts $corner_report [format "%s %s %.4f" $corner $check $slack]
  }
}
close $corner_report

foreach corner $::env(CORNERS) {
  foreach min_max {max min} {
    report_checks -corner $corner -path_delay $min_max -format full_clock_expanded \
      >> $::env(REPORTS_DIR)/6_corners_paths.rpt
  }
}
