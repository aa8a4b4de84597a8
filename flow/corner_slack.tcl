# ------------------------------------------------------------------------------
# corner_slack.tcl -- worst slack of each path group at each corner
# ------------------------------------------------------------------------------
set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $report_file w]
close $channel

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set channel [open $report_file a]
        puts $channel "corner $corner $check"
        close $channel
        report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $report_file
    }
}
