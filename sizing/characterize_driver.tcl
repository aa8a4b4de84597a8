#!/usr/bin/env tclsh
# ---------------------------------------------------------------
# characterize_driver.tcl -- gate drive tables at every supply point
# ---------------------------------------------------------------
#
# Usage: tclsh sizing/characterize_driver.tcl ?point ...? ?-out folder?

set scriptDir [file dirname [file normalize [info script]]]
source [file join $scriptDir calculator.tcl]
source [file join $scriptDir stage_deck.tcl]

# M1 finger counts and bias densities of the table. The driver sees M1's gate,
# whose charge follows VGQ, and through its drain the swing of X, so each
# count is loaded by a stack of the design's M2 to M1 ratio and X at rest on
# the off-core network.
set fingerCounts {80 160 240 320}
set densities {1e-6 4e-6 12e-6}
set harmonics 5

# Phasors of the gate in the frame where its fundamental is real
proc normalized {drive} {
    lassign [lindex $drive 0] re im
    set shift [expr {atan2($im, $re)}]
    set result {}
    set k 0
    foreach phasor $drive {
        incr k
        lassign $phasor re im
        set angle [expr {-$k * $shift}]
        lappend result [expr {$re * cos($angle) - $im * sin($angle)}] [expr {$re * sin($angle) + $im * cos($angle)}]
    }
    return $result
}

proc main {argv} {
    global fingerCounts densities harmonics
    set outDir $kerpa::calc::tablesDir
    set wanted {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        if {$word eq "-out"} {
            set outDir [file normalize [lindex $argv [incr index]]]
        } else {
            lappend wanted $word
        }
    }
    set kerpa::calc::tablesDir $outDir
    if {![file exists $outDir/.spiceinit]} { error "characterize_driver: $outDir holds no device tables (run sizing/characterize.tcl)" }

    set design $kerpa::calc::design
    set ratio [expr {double([dict get $design n2]) / [dict get $design n1]}]
    set names [lmap {name corner vdd vpa} $kerpa::calc::points { set name }]
    if {$wanted eq ""} { set wanted $names }

    foreach {name cornerName vdd vpa} $kerpa::calc::points {
        if {$name ni $wanted} continue
        set corner [kerpa::deck::corner $cornerName]
        set vxRest [dict get $design vxRest]
        set rows {}
        foreach n1 $fingerCounts {
            set n2 [expr {2 * max(1, int(round($n1 * $ratio / 2)))}]
            foreach density $densities {
                set vgq [kerpa::calc::vgqForDensity $cornerName $density $vxRest]
                set vcas [kerpa::calc::replicaVcas $cornerName $vgq $vpa $vxRest]
                set deck $outDir/driver_${name}_${n1}_[format %.0f [expr {$density * 1e6}]].sp
                kerpa::deck::write $deck "kerpa driver load, $name, N1 $n1, [expr {$density * 1e6}] uA/um" \
                    [dict create corner $corner vdd $vdd vpa $vpa n1 $n1 n2 $n2 vgq $vgq vcas $vcas]
                set figures [kerpa::deck::figures [kerpa::deck::run $deck] $vdd $vpa]
                set row [list $n1 $vgq {*}[normalized [lrange [dict get $figures drive] 0 [expr {$harmonics - 1}]]] \
                    [dict get $figures pvdd] [dict get $figures pin]]
                lappend rows [join [lmap value $row { format "% .6e" $value }]]
            }
        }

        set columns {}
        for {set k 1} {$k <= $harmonics} {incr k} { lappend columns "vg${k}_re\[V\]" "vg${k}_im\[V\]" }
        set path $outDir/driver_$name.tbl
        set channel [open $path w]
        puts $channel "# kerpa driver table point=$name corner=$cornerName vdd=$vdd vpa=$vpa columns: n1 vgq\[V\] [join $columns] pvdd\[W\] pin\[W\]"
        puts $channel [join $rows \n]
        close $channel
        puts "characterize_driver: wrote $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
