# worst setup and hold slack of each corner, on the extracted parasitics of the final report
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    set setup [expr {[sta::worst_slack_scene $scene max] * 1e9}]
    set hold [expr {[sta::worst_slack_scene $scene min] * 1e9}]
    puts $report [format "%s setup_ns %.4f hold_ns %.4f" $corner $setup $hold]
}
close $report
