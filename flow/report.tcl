# Corner timing report

# Report the worst path of each group, setup and hold, one corner at a time
set report [file join $::env(REPORTS_DIR) 6_corner_checks.rpt]
file delete -force $report
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    set handle [open $report a]
    puts $handle "\n==== $corner $side ===="
    close $handle
    report_checks -corner $corner -path_delay $side -format full_clock_expanded >> $report
  }
}

# Record what the constraints leave untimed
set handle [open $report a]
puts $handle "\n==== check_setup ===="
close $handle
check_setup -verbose >> $report
