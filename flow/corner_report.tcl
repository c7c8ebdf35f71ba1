# corner_report.tcl: the flow's report of each corner (ORFS's POST_FINAL_REPORT_TCL hook, set in
# flow/config.mk). It runs at the end of the final report, after its extraction and SPEF, and writes
# 6_corners.rpt in the flow's reports: OpenSTA's time unit in seconds (a line "time_unit_s X"), then
# for each corner of CORNERS a line
# "corner NAME setup" or "corner NAME hold" followed by OpenSTA's worst path of each path group
# (report_checks, max or min) at that corner alone. benches/flow.py reads it.

set rpt [file join $::env(REPORTS_DIR) 6_corners.rpt]
set fh [open $rpt w]
puts $fh "time_unit_s [sta::unit_scale time]"
close $fh
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set fh [open $rpt a]
    puts $fh "\ncorner $corner $check"
    close $fh
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap fanout} -digits 3 >> $rpt
  }
}
