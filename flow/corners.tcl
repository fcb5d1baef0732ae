# Slack at each corner

# write the worst setup and hold path of every corner
# The flow's own metrics keep only the worst over all corners.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set path [lindex [find_timing_paths -corner $corner -path_delay $side -sort_by_slack] 0]
    if { $path eq "" } {
      error "no $check path at the $corner corner"
    }
    set endpoint [get_full_name [get_property $path endpoint]]
    puts $report [format "%s %s %.4f %s" $corner $check [get_property $path slack] $endpoint]
  }
}
close $report

# write the worst path into each output latch at every corner
# Data reach these latches while they are open, so their setup slack reads exactly 0. The time
# borrowing lines that OpenSTA prints under each path give what is left before the latch closes.
set latch_data {}
foreach pin [get_pins -of_objects [all_registers -level_sensitive] -filter "direction == input"] {
  if { [get_property $pin lib_pin_name] eq "D" } {
    lappend latch_data $pin
  }
}
if { [llength $latch_data] == 0 } {
  error "no latch data pins"
}
set borrow_report $::env(REPORTS_DIR)/6_latch_borrow.rpt
file delete -force $borrow_report
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -to $latch_data -format full \
    -group_path_count [llength $latch_data] -endpoint_path_count 1 >> $borrow_report
}
