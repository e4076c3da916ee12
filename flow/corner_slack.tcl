# Worst slack at each corner
set stream [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $stream "$corner setup [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $stream "$corner hold [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}
puts $stream "end"
close $stream
