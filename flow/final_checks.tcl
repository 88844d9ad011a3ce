# worst path of each group at each corner, asynchronous clear included
set report $::env(REPORTS_DIR)/6_corners.rpt
file delete $report
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay min_max -format full_clock_expanded -digits 3 >> $report
  report_checks -scenes $corner -from [get_ports cal_en] -path_delay min_max -digits 3 >> $report
}
