# ------------------------------------------------------------------------------
# all.tcl -- runs every Tcl test file and prints the totals
# ------------------------------------------------------------------------------
package require tcltest

set here [file dirname [file normalize [info script]]]
set ::kerpa_root [file dirname $here]
lappend ::auto_path [file join $::kerpa_root tcl]

# count every test by name
set ::kerpa_passed {}
set ::kerpa_failed {}
rename ::tcltest::test ::tcltest::test_original
proc ::tcltest::test {name args} {
    set failed_before $::tcltest::numTests(Failed)
    set passed_before $::tcltest::numTests(Passed)
    uplevel 1 [list ::tcltest::test_original $name {*}$args]
    if {$::tcltest::numTests(Failed) > $failed_before} {
        lappend ::kerpa_failed $name
    } elseif {$::tcltest::numTests(Passed) > $passed_before} {
        lappend ::kerpa_passed $name
    }
}
::tcltest::configure -verbose {e}

# Tests that fail today stay in the suite as listed misses (tests/misses.txt,
# one name a line with its reason); only an unlisted failure fails the run.
set listed_misses {}
set misses_file [file join $here misses.txt]
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend listed_misses [lindex $line 0]
    }
    close $channel
}

set broken {}
foreach file [lsort [glob -directory $here *.test]] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "ERROR in [file tail $file]: $message"
        lappend broken [file tail $file]
    }
}

set unlisted {}
foreach name $::kerpa_failed {
    if {$name in $listed_misses} {
        puts "listed miss: $name"
    } else {
        lappend unlisted $name
    }
}
foreach name $listed_misses {
    if {$name ni $::kerpa_failed} { puts "listed miss now passes: $name" }
}

set failed [expr {[llength $::kerpa_failed] + [llength $broken]}]
puts "[llength $::kerpa_passed] passed, $failed failed"
exit [expr {[llength $unlisted] + [llength $broken] > 0}]
