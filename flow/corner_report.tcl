# SLACK AT EACH CORNER
# This OpenROAD's report_worst_slack takes no corner, so the worst path of each group is reported
# one scene at a time.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set file [open $report w]
close $file
foreach corner $::env(CORNERS) {
  set file [open $report a]
  puts $file "corner $corner"
  close $file
  report_checks -path_delay max -scenes $corner -format end >> $report
  report_checks -path_delay min -scenes $corner -format end >> $report
}

# CONSTRAINTS
# check_setup prints nothing when every endpoint is clocked and every port constrained.
check_setup -verbose > $::env(REPORTS_DIR)/6_check_setup.rpt
