# SLACK AT EACH LIBERTY CORNER
# Runs after the flow's final extraction. The flow itself prints only its worst over both corners.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $report w]
foreach corner {slow fast} {
    puts $channel "setup_slack_${corner}_ns = [format %.4f [expr {1e9 * [sta::worst_slack_scene $corner max]}]]"
    puts $channel "hold_slack_${corner}_ns = [format %.4f [expr {1e9 * [sta::worst_slack_scene $corner min]}]]"
}
close $channel

foreach corner {slow fast} {
    foreach delay {max min} {
        report_checks -scenes $corner -path_delay $delay -group_path_count 10 \
            -format full_clock_expanded -fields {slew cap} >> $::env(REPORTS_DIR)/6_corner_${corner}_${delay}.rpt
    }
}
check_setup -verbose >> $::env(REPORTS_DIR)/6_check_setup.rpt
