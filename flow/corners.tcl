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
