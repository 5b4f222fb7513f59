# ---------------------------------------------------------------------------
# corner_reports.tcl  finish-stage timing reports, one per corner
# ---------------------------------------------------------------------------

proc corner_section { path title } {
  set stream [open $path a]
  puts $stream "\n=========================================================================="
  puts $stream $title
  puts $stream "--------------------------------------------------------------------------"
  close $stream
}

foreach corner $::env(CORNERS) {
  set path $::env(REPORTS_DIR)/6_finish_$corner.rpt
  close [open $path w]

  corner_section $path "finish $corner report_checks -path_delay max"
  report_checks -path_delay max -scenes $corner -group_path_count 5 \
    -format full_clock_expanded -digits 4 >> $path

  corner_section $path "finish $corner report_checks -path_delay min"
  report_checks -path_delay min -scenes $corner -group_path_count 5 \
    -format full_clock_expanded -digits 4 >> $path
}
