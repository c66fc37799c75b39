# worst setup and hold path of each path group, one report for each corner
foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_finish_$corner.rpt
  report_checks -scenes $corner -path_delay max -format full_clock_expanded -digits 4 > $report
  report_checks -scenes $corner -path_delay min -format full_clock_expanded -digits 4 >> $report
}
