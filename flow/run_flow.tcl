# ------------------------------------------------------------------------------
# run_flow.tcl -- sequencer through the ORFS flow, with its figures
# ------------------------------------------------------------------------------
package require json

cd [file dirname [file dirname [file normalize [info script]]]]

set work      build/flow
set design    ihp-sg13g2/kerpa_seq/base
set logs      $work/logs/$design
set reports   $work/reports/$design
set corners   {slow fast}
set flow_home /opt/orfs/flow
if {[info exists ::env(FLOW_HOME)]} {
    set flow_home $::env(FLOW_HOME)
}

proc fail {message} {
    puts stderr "run_flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc metric {path key} {
    if {[catch {json::json2dict [read_text $path]} metrics]} {
        fail "unreadable metrics in $path: $metrics"
    }
    if {![dict exists $metrics $key]} {
        fail "no $key in $path"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        fail "$key in $path is not a number: $value"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
if {![file isfile $flow_home/Makefile]} {
    fail "no ORFS Makefile under $flow_home"
}

# Each run starts empty, so no report of an earlier run can stand in.
file delete -force $work
file mkdir $work

# The flow's make lvs is not run: the platform names no LVS deck, so it
# writes "LVS not supported on this platform" and exits 0 without comparing.
set command [list make -f $flow_home/Makefile FLOW_HOME=$flow_home DESIGN_CONFIG=flow/config.mk \
                 WORK_HOME=$work NUM_CORES=2 finish]
if {[catch {exec {*}$command < /dev/null > $work/flow.log 2>@1} message]} {
    set lines [split [string trimright [read_text $work/flow.log]] "\n"]
    puts stderr [join [lrange $lines end-19 end] "\n"]
    fail "ORFS stopped ($message), log in $work/flow.log"
}

# ------------------------------------------------------------------------------
# Slack at each corner
# ------------------------------------------------------------------------------
# corner_slack.tcl writes one slack_only table for each corner and check
set found [dict create]
set section ""
foreach line [split [read_text $reports/6_corner_slack.rpt] "\n"] {
    set line [string trim $line]
    if {$line eq "" || [regexp {^Group\s+Slack$} $line] || [regexp {^-+$} $line]} {
        continue
    }
    if {[regexp {^corner (\S+) (setup|hold)$} $line -> corner check]} {
        set section [list $corner $check]
        continue
    }
    if {$section eq "" || ![regexp {^\S.*\s(-?[0-9]+\.[0-9]+)$} $line -> slack]} {
        fail "unparsed line in 6_corner_slack.rpt: $line"
    }
    dict lappend found $section $slack
}

set final_json $logs/6_report.json
set worst(setup) [metric $final_json finish__timing__setup__ws]
set worst(hold)  [metric $final_json finish__timing__hold__ws]
foreach corner $corners {
    foreach check {setup hold} {
        if {![dict exists $found [list $corner $check]]} {
            fail "no $check slack at the $corner corner in 6_corner_slack.rpt"
        }
        foreach slack [dict get $found [list $corner $check]] {
            set worst($check) [expr {min($worst($check), $slack)}]
        }
    }
}

# ------------------------------------------------------------------------------
# Detailed routing violations
# ------------------------------------------------------------------------------
set violations [metric $logs/5_2_route.json detailedroute__route__drc_errors]
if {![string is integer -strict $violations]} {
    fail "detailed routing violation count is not an integer: $violations"
}
set listed [regexp -all -line {^\s*violation type:} [read_text $reports/5_route_drc.rpt]]
set violations [expr {max($violations, $listed)}]

puts [format "setup_slack_ns = %.4f" $worst(setup)]
puts [format "hold_slack_ns = %.4f" $worst(hold)]
puts "violations = $violations"
