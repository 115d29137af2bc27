# Worst slack at each corner

# Write one line for each corner, in ns
# The stage's own metrics give the worst over all corners only.
set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set stream [open $report_file w]
puts $stream "corner setup_ns hold_ns"
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  if { $scene == "NULL" || $scene == "" } {
    close $stream
    error "corner $corner is not defined in the timer"
  }
  set setup [expr { [sta::worst_slack_scene $scene max] * 1e9 }]
  set hold [expr { [sta::worst_slack_scene $scene min] * 1e9 }]
  puts $stream [format "%s %.4f %.4f" $corner $setup $hold]
}
close $stream
puts "Wrote the worst slack at each corner to $report_file"
