# Worst paths at each corner

set corner_report [file join $::env(REPORTS_DIR) 6_finish_corners.rpt]
set stream [open $corner_report w]
puts $stream "corners $::env(CORNERS)"
close $stream

# write the worst setup and hold paths of every path group, one corner at a time
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $corner_report a]
    puts $stream "\n==== $check $corner"
    close $stream
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap fanout} -digits 4 >> $corner_report
  }
}
