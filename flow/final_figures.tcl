# Worst slack of every path group and the power at each of the flow's corners, on the routed
# design with the final report's extracted parasitics (POST_FINAL_REPORT_TCL). outdrift.flow
# reads the file; the flow's own final report gives the worst over both corners only.
set figures $::env(REPORTS_DIR)/6_corner_figures.rpt
set file [open $figures w]
close $file

proc figures_heading { path text } {
  set file [open $path a]
  puts $file "== $text"
  close $file
}

foreach corner $::env(CORNERS) {
  figures_heading $figures "corner $corner setup"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $figures
  figures_heading $figures "corner $corner hold"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $figures
  figures_heading $figures "corner $corner power"
  report_power -scene $corner -digits 4 >> $figures
}
figures_heading $figures "end"
