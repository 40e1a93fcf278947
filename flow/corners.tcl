# SLACK BY CORNER
set report $::env(REPORTS_DIR)/6_finish_corners.rpt
set file [open $report w]
close $file

proc section {report title} {
  set file [open $report a]
  puts $file "\n=========================================================================="
  puts $file $title
  puts $file "--------------------------------------------------------------------------"
  close $file
}

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    section $report "finish $corner $check"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}

# WORST PATHS
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    section $report "finish $corner $check path"
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap input net fanout} -digits 4 >> $report
  }
}
