#!/usr/bin/env tclsh
# ---------------------------------------------------------------
# calculator.tcl -- output stage sizing from unit-finger tables
# ---------------------------------------------------------------

package require Tcl 8.6
package provide kerpa::calc 1.0

namespace eval kerpa::calc {
    variable repoDir [file dirname [file dirname [file normalize [info script]]]]
    variable tablesDir $repoDir/build/tables
    variable tables [dict create]
    variable f0 2.44e9

    # Unit fingers, fixed across blocks
    variable finger {lv {w 2.0 l 0.13} hv {w 4.0 l 0.45}}

    # Supply points: name, table corner, VDD, VPA
    variable points {
        typ        typ        1.20 1.80
        slow_cold  slow_cold  1.08 1.62
        slow_hot   slow_hot   1.08 1.62
        fast_hot   fast_hot   1.32 1.98
        xing_hi_lo typ        1.32 1.62
        xing_lo_hi typ        1.08 1.98
    }

    # Frozen design. vgNom, clip, cdev, pin and pdriver feed the quasi-static
    # model only. The stage model has its own drive, drain capacitance and
    # driver power.
    variable design {
        n1       220
        n2       160
        density  7.5e-6
        vgNom    0.41
        clip     0.3333
        vxRest   0.67
        cdev     0.35e-12
        pin      1.0e-3
        pdriver  2.5e-3
        pbias    0.4e-3
    }

    # Parts of kerpa_pa.sch that the stage model carries: wire loads on X and
    # RFOUT, and the RF ground of the cascode gate with the replica behind it
    variable circuit {
        wireX     60e-15
        wireDrain 80e-15
        ccas      10e-12
        casFeed   1e3
    }

    variable samples 48

    # Dynamic stage: time steps a period, periods run, drain harmonics solved
    variable steps 128
    variable runPeriods 3
    variable drainHarmonics 3

    # Targets of a size in the sizing grid: power and PAE at both slow
    # corners, H2 at every supply point, active power at typ
    variable targets {
        poutDbm  6.5
        pae      0.20
        h2Dbc    -32.0
        activeMw 27.0
    }

    # Least network efficiency of a retuned network, near the 69.5 % of
    # bench/inc/network.inc, which trades it for 2f0 rejection
    variable networkFloor 0.68
}

# ---------------------------------------------------------------
# Tables
# ---------------------------------------------------------------

proc kerpa::calc::readTable {path} {
    if {![file readable $path]} {
        error "kerpa::calc: table $path is missing (run sizing/characterize.tcl)"
    }
    set channel [open $path r]
    set header [gets $channel]
    set body [read $channel]
    close $channel

    if {![regexp {^# kerpa table corner=(\S+) device=(\S+) w=(\S+)u l=(\S+)u wl=(\S+) vsb=(\S+) columns: vgs\[V\] vds\[V\] id_wl\[A\]} \
            $header -> corner device w l wl vsb]} {
        error "kerpa::calc: table $path has no kerpa header line"
    }

    set vgsList {}
    set vdsList {}
    set ids {}
    set lineNumber 1
    foreach line [split $body \n] {
        incr lineNumber
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 0]] \
                || ![string is double -strict [lindex $line 1]] || ![string is double -strict [lindex $line 2]]} {
            error "kerpa::calc: table $path is garbled at line $lineNumber"
        }
        lassign $line vgs vds id
        if {[llength $vdsList] == 0 || $vds != [lindex $vdsList end]} { lappend vdsList $vds }
        if {[llength $vdsList] == 1} { lappend vgsList $vgs }
        lappend ids $id
    }

    set nVgs [llength $vgsList]
    set nVds [llength $vdsList]
    if {$nVgs < 2 || $nVds < 2 || [llength $ids] != $nVgs * $nVds} {
        error "kerpa::calc: table $path is garbled ([llength $ids] points on a $nVgs x $nVds grid)"
    }

    return [dict create corner $corner device $device wl $wl \
        vgs0 [lindex $vgsList 0] dvgs [expr {([lindex $vgsList end] - [lindex $vgsList 0]) / ($nVgs - 1)}] nvgs $nVgs \
        vds0 [lindex $vdsList 0] dvds [expr {([lindex $vdsList end] - [lindex $vdsList 0]) / ($nVds - 1)}] nvds $nVds \
        id $ids]
}

proc kerpa::calc::table {corner key} {
    variable tables
    variable tablesDir
    if {![dict exists $tables $corner $key]} {
        dict set tables $corner $key [readTable $tablesDir/${corner}_$key.tbl]
    }
    return [dict get $tables $corner $key]
}

# Bilinear look-up of current per W/L, clamped at the grid edges
proc kerpa::calc::lookup {table vgs vds} {
    dict with table {}
    set x [expr {($vgs - $vgs0) / $dvgs}]
    set y [expr {($vds - $vds0) / $dvds}]
    if {$x < 0} { set x 0.0 } elseif {$x > $nvgs - 1} { set x [expr {$nvgs - 1.0}] }
    if {$y < 0} { set y 0.0 } elseif {$y > $nvds - 1} { set y [expr {$nvds - 1.0}] }
    set i [expr {min(int($x), $nvgs - 2)}]
    set j [expr {min(int($y), $nvds - 2)}]
    set u [expr {$x - $i}]
    set v [expr {$y - $j}]
    set k [expr {$j * $nvgs + $i}]
    set a [lindex $id $k]
    set b [lindex $id [expr {$k + 1}]]
    set c [lindex $id [expr {$k + $nvgs}]]
    set d [lindex $id [expr {$k + $nvgs + 1}]]
    return [expr {(1 - $v) * ((1 - $u) * $a + $u * $b) + $v * ((1 - $u) * $c + $u * $d)}]
}

proc kerpa::calc::fingerCurrent {corner key vgs vds} {
    variable finger
    set wl [expr {[dict get $finger $key w] / [dict get $finger $key l]}]
    return [expr {$wl * [lookup [table $corner $key] $vgs $vds]}]
}

# ---------------------------------------------------------------
# Charge, gate resistance and body-effect tables
# ---------------------------------------------------------------

# Regular (vgs, vds) grid from rows written VDS-major, VGS fastest
proc kerpa::calc::gridOf {path points} {
    set vgsList {}
    set vdsList {}
    foreach point $points {
        lassign $point vgs vds
        if {[llength $vdsList] == 0 || $vds != [lindex $vdsList end]} { lappend vdsList $vds }
        if {[llength $vdsList] == 1} { lappend vgsList $vgs }
    }
    set nVgs [llength $vgsList]
    set nVds [llength $vdsList]
    if {$nVgs < 2 || $nVds < 2 || [llength $points] != $nVgs * $nVds} {
        error "kerpa::calc: table $path is garbled ([llength $points] points on a $nVgs x $nVds grid)"
    }
    return [list [lindex $vgsList 0] [expr {([lindex $vgsList end] - [lindex $vgsList 0]) / ($nVgs - 1)}] $nVgs \
        [lindex $vdsList 0] [expr {([lindex $vdsList end] - [lindex $vdsList 0]) / ($nVds - 1)}] $nVds]
}

# Rows of numbers, each of count values, or an error naming the line
proc kerpa::calc::readRows {path body count} {
    set rows {}
    set lineNumber 1
    foreach line [split $body \n] {
        incr lineNumber
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} length] || $length != $count} {
            error "kerpa::calc: table $path is garbled at line $lineNumber"
        }
        foreach value $line {
            if {![string is double -strict $value]} { error "kerpa::calc: table $path is garbled at line $lineNumber" }
        }
        lappend rows $line
    }
    return $rows
}

proc kerpa::calc::readChargeTable {path} {
    if {![file readable $path]} {
        error "kerpa::calc: charge table $path is missing (run sizing/characterize.tcl)"
    }
    set channel [open $path r]
    set header [gets $channel]
    set body [read $channel]
    close $channel

    if {![regexp {^# kerpa charge table corner=(\S+) device=(\S+) w=\S+ l=\S+ vsb=(\S+) per=finger columns: vgs\[V\] vds\[V\] (.+)$} \
            $header -> corner device vsb columns]} {
        error "kerpa::calc: charge table $path has no kerpa header line"
    }
    set names [lmap column $columns { regsub {\[F\]$} $column "" }]
    set rows [readRows $path $body [expr {2 + [llength $names]}]]
    lassign [gridOf $path $rows] vgs0 dvgs nvgs vds0 dvds nvds
    return [dict create corner $corner device $device vsb $vsb names $names \
        vgs0 $vgs0 dvgs $dvgs nvgs $nvgs vds0 $vds0 dvds $dvds nvds $nvds \
        values [lmap row $rows { lrange $row 2 end }]]
}

proc kerpa::calc::readGateTable {path} {
    if {![file readable $path]} {
        error "kerpa::calc: gate resistance table $path is missing (run sizing/characterize.tcl)"
    }
    set channel [open $path r]
    set header [gets $channel]
    set body [read $channel]
    close $channel

    if {![regexp {^# kerpa gate resistance corner=(\S+) columns: device rg_fixed\[ohm\] rg_finger\[ohm\] rbody_finger\[ohm\]} $header]} {
        error "kerpa::calc: gate resistance table $path has no kerpa header line"
    }
    set result [dict create]
    set lineNumber 1
    foreach line [split $body \n] {
        incr lineNumber
        if {[string trim $line] eq ""} continue
        lassign $line key fixed perFinger body
        if {[llength $line] != 4} { error "kerpa::calc: table $path is garbled at line $lineNumber" }
        foreach value [list $fixed $perFinger $body] {
            if {![string is double -strict $value] || $value < 0} { error "kerpa::calc: table $path is garbled at line $lineNumber" }
        }
        dict set result $key [list $fixed $perFinger $body]
    }
    foreach key {lv hv} {
        if {![dict exists $result $key]} { error "kerpa::calc: table $path has no row for $key" }
    }
    return $result
}

# Files of one series, sorted by their body bias
proc kerpa::calc::seriesFiles {corner stem} {
    variable tablesDir
    set found {}
    foreach path [glob -nocomplain -directory $tablesDir ${corner}_${stem}*.tbl] {
        if {[regexp "^${corner}_${stem}(\[0-9.\]+)\\.tbl\$" [file tail $path] -> vsb]} {
            lappend found [list $vsb $path]
        }
    }
    if {[llength $found] == 0} {
        error "kerpa::calc: table $tablesDir/${corner}_${stem}*.tbl is missing (run sizing/characterize.tcl)"
    }
    return [lsort -real -index 0 $found]
}

# Reads everything the stage model needs at one corner into flat grids. Each
# grid is {vgs0 dvgs nvgs vds0 dvds nvds values} per finger, with the values
# in VDS-major rows.
proc kerpa::calc::loadStage {corner} {
    variable stage
    variable finger
    variable tablesDir
    if {[info exists stage($corner,dir)] && $stage($corner,dir) eq $tablesDir} return

    set lv [table $corner lv]
    set wl [expr {[dict get $finger lv w] / [dict get $finger lv l]}]
    set stage($corner,lv) [list {*}[gridParameters $lv] [lmap value [dict get $lv id] { expr {$wl * $value} }]]

    set wl [expr {[dict get $finger hv w] / [dict get $finger hv l]}]
    set bodies {}
    set index 0
    foreach entry [seriesFiles $corner hv_vsb] {
        lassign $entry vsb path
        set hv [readTable $path]
        lappend bodies $vsb
        set stage($corner,hv,$index) [list {*}[gridParameters $hv] [lmap value [dict get $hv id] { expr {$wl * $value} }]]
        incr index
    }
    set stage($corner,hvBodies) $bodies

    set entry [lindex [seriesFiles $corner lv_cap_vsb] 0]
    set charges [readChargeTable [lindex $entry 1]]
    requireColumns $charges {cdg cdd} [lindex $entry 1]
    set stage($corner,lvCharge) [chargeGrid $charges {cdg cdd}]

    set bodies {}
    set index 0
    set names {cgg cgs cgd csg css csd cdg cds cdd}
    foreach entry [seriesFiles $corner hv_cap_vsb] {
        lassign $entry vsb path
        set charges [readChargeTable $path]
        requireColumns $charges $names $path
        lappend bodies $vsb
        set stage($corner,hvCharge,$index) [chargeGrid $charges $names]
        incr index
    }
    set stage($corner,hvChargeBodies) $bodies

    set stage($corner,rg) [readGateTable $tablesDir/${corner}_rg.tbl]
    set stage($corner,dir) $tablesDir
}

proc kerpa::calc::gridParameters {table} {
    dict with table {}
    return [list $vgs0 $dvgs $nvgs $vds0 $dvds $nvds]
}

proc kerpa::calc::requireColumns {table names path} {
    foreach name $names {
        if {$name ni [dict get $table names]} { error "kerpa::calc: table $path has no column $name" }
    }
}

proc kerpa::calc::chargeGrid {table names} {
    set columns [lmap name $names { lsearch -exact [dict get $table names] $name }]
    set values [lmap row [dict get $table values] {
        lmap column $columns { lindex $row $column }
    }]
    return [list {*}[gridParameters $table] $values]
}

proc kerpa::calc::gateResistance {corner key fingers} {
    variable stage
    loadStage $corner
    lassign [dict get $stage($corner,rg) $key] fixed perFinger
    return [expr {$fixed + $perFinger / double($fingers)}]
}

# The kit's bulk resistance of an hv device grows with its finger count
proc kerpa::calc::bodyResistance {corner fingers} {
    variable stage
    loadStage $corner
    return [expr {max([lindex [dict get $stage($corner,rg) hv] 2] * $fingers, 1e-3)}]
}

# ---------------------------------------------------------------
# Look-ups of the stage model
# ---------------------------------------------------------------

# Bilinear value and partials of a current grid, clamped at the edges
proc kerpa::calc::gradient {grid vgs vds} {
    lassign $grid vgs0 dvgs nvgs vds0 dvds nvds id
    set x [expr {($vgs - $vgs0) / $dvgs}]
    set y [expr {($vds - $vds0) / $dvds}]
    if {$x < 0} { set x 0.0 } elseif {$x > $nvgs - 1} { set x [expr {$nvgs - 1.0}] }
    if {$y < 0} { set y 0.0 } elseif {$y > $nvds - 1} { set y [expr {$nvds - 1.0}] }
    set i [expr {min(int($x), $nvgs - 2)}]
    set j [expr {min(int($y), $nvds - 2)}]
    set u [expr {$x - $i}]
    set v [expr {$y - $j}]
    set k [expr {$j * $nvgs + $i}]
    set a [lindex $id $k]
    set b [lindex $id [expr {$k + 1}]]
    set c [lindex $id [expr {$k + $nvgs}]]
    set d [lindex $id [expr {$k + $nvgs + 1}]]
    return [list [expr {(1 - $v) * ((1 - $u) * $a + $u * $b) + $v * ((1 - $u) * $c + $u * $d)}] \
        [expr {((1 - $v) * ($b - $a) + $v * ($d - $c)) / $dvgs}] \
        [expr {((1 - $u) * ($c - $a) + $u * ($d - $b)) / $dvds}]]
}

# Bilinear values of a charge grid
proc kerpa::calc::charges {grid vgs vds} {
    lassign $grid vgs0 dvgs nvgs vds0 dvds nvds rows
    set x [expr {($vgs - $vgs0) / $dvgs}]
    set y [expr {($vds - $vds0) / $dvds}]
    if {$x < 0} { set x 0.0 } elseif {$x > $nvgs - 1} { set x [expr {$nvgs - 1.0}] }
    if {$y < 0} { set y 0.0 } elseif {$y > $nvds - 1} { set y [expr {$nvds - 1.0}] }
    set i [expr {min(int($x), $nvgs - 2)}]
    set j [expr {min(int($y), $nvds - 2)}]
    set u [expr {$x - $i}]
    set v [expr {$y - $j}]
    set k [expr {$j * $nvgs + $i}]
    set wa [expr {(1 - $u) * (1 - $v)}]
    set wb [expr {$u * (1 - $v)}]
    set wc [expr {(1 - $u) * $v}]
    set wd [expr {$u * $v}]
    set result {}
    foreach a [lindex $rows $k] b [lindex $rows [expr {$k + 1}]] \
            c [lindex $rows [expr {$k + $nvgs}]] d [lindex $rows [expr {$k + $nvgs + 1}]] {
        lappend result [expr {$wa * $a + $wb * $b + $wc * $c + $wd * $d}]
    }
    return $result
}

# Position of vsb in a sorted list: lower index and weight of the upper entry
proc kerpa::calc::bracket {bodies vsb} {
    set count [llength $bodies]
    if {$count == 1} { return {0 0.0} }
    set low 0
    while {$low < $count - 2 && $vsb > [lindex $bodies [expr {$low + 1}]]} { incr low }
    set b0 [lindex $bodies $low]
    set b1 [lindex $bodies [expr {$low + 1}]]
    set weight [expr {($vsb - $b0) / ($b1 - $b0)}]
    if {$weight < 0} { set weight 0.0 } elseif {$weight > 1} { set weight 1.0 }
    return [list $low $weight]
}

# One M1 finger: current and partials in vgs and vds
proc kerpa::calc::lvCurrent {corner vgs vds} {
    variable stage
    return [gradient $stage($corner,lv) $vgs $vds]
}

# One M2 finger with its bulk at VSS: current and partials in vgs, vds and vsb.
# The body bias moves the threshold, which scales a weak-inversion current by
# a factor, so the steps are blended in the logarithm of the current.
proc kerpa::calc::hvCurrent {corner vgs vds vsb} {
    variable stage
    set bodies $stage($corner,hvBodies)
    lassign [bracket $bodies $vsb] low weight
    if {[llength $bodies] == 1} {
        return [list {*}[gradient $stage($corner,hv,0) $vgs $vds] 0.0]
    }
    set high [expr {$low + 1}]
    lassign [gradient $stage($corner,hv,$low) $vgs $vds] a ag ad
    lassign [gradient $stage($corner,hv,$high) $vgs $vds] b bg bd
    set a [expr {max($a, 1e-18)}]
    set b [expr {max($b, 1e-18)}]
    set span [expr {[lindex $bodies $high] - [lindex $bodies $low]}]
    set current [expr {exp((1 - $weight) * log($a) + $weight * log($b))}]
    return [list $current [expr {$current * ((1 - $weight) * $ag / $a + $weight * $bg / $b)}] \
        [expr {$current * ((1 - $weight) * $ad / $a + $weight * $bd / $b)}] \
        [expr {$current * log($b / $a) / $span}]]
}

# One M2 finger: cgg cgs cgd csg css csd cdg cds cdd
proc kerpa::calc::hvCharges {corner vgs vds vsb} {
    variable stage
    set bodies $stage($corner,hvChargeBodies)
    lassign [bracket $bodies $vsb] low weight
    set a [charges $stage($corner,hvCharge,$low) $vgs $vds]
    if {$weight == 0.0} { return $a }
    set b [charges $stage($corner,hvCharge,[expr {$low + 1}]) $vgs $vds]
    return [lmap x $a y $b { expr {(1 - $weight) * $x + $weight * $y} }]
}

# ---------------------------------------------------------------
# Driver tables
# ---------------------------------------------------------------

# Gate harmonics are phasors in the frame where the fundamental is real, so
# vg(theta) = VGQ + sum Re(phasor exp(j k theta)). Rows hold N1 and VGQ on a
# full grid.
proc kerpa::calc::readDriverTable {path} {
    if {![file readable $path]} {
        error "kerpa::calc: driver table $path is missing (run sizing/characterize_driver.tcl)"
    }
    set channel [open $path r]
    set header [gets $channel]
    set body [read $channel]
    close $channel

    if {![regexp {^# kerpa driver table point=(\S+) corner=(\S+) vdd=(\S+) vpa=(\S+) columns: n1 vgq\[V\] (.+) pvdd\[W\] pin\[W\]$} \
            $header -> point corner vdd vpa harmonicColumns]} {
        error "kerpa::calc: driver table $path has no kerpa header line"
    }
    set count [expr {[llength $harmonicColumns] / 2}]
    if {$count < 1 || [llength $harmonicColumns] != 2 * $count} {
        error "kerpa::calc: driver table $path has an odd harmonic column count"
    }
    set rows {}
    foreach row [readRows $path $body [expr {4 + 2 * $count}]] {
        set gate {}
        for {set k 1} {$k <= $count} {incr k} {
            lappend gate [list $k [lindex $row [expr {2 * $k}]] [lindex $row [expr {2 * $k + 1}]]]
        }
        lappend rows [list [lindex $row 0] [lindex $row 1] $gate [lindex $row end-1] [lindex $row end]]
    }
    if {[llength $rows] == 0} { error "kerpa::calc: driver table $path holds no rows" }

    # group by N1, each group sorted by VGQ, all groups on the same VGQ count
    set groups {}
    foreach row [lsort -real -index 0 [lsort -real -index 1 $rows]] {
        dict lappend groups [lindex $row 0] [lrange $row 1 end]
    }
    set sizes [lsort -unique [lmap {n1 group} $groups { llength $group }]]
    if {[llength $sizes] != 1} { error "kerpa::calc: driver table $path is garbled (rows do not fill an N1 by VGQ grid)" }
    dict for {n1 group} $groups {
        for {set index 1} {$index < [llength $group]} {incr index} {
            if {[lindex $group $index 0] == [lindex $group [expr {$index - 1}] 0]} {
                error "kerpa::calc: driver table $path holds N1 $n1 at VGQ [lindex $group $index 0] twice"
            }
        }
    }
    return [dict create point $point corner $corner vdd $vdd vpa $vpa groups $groups]
}

# Linear blend of two rows {gate pvdd pin}
proc kerpa::calc::blendDrive {low high weight} {
    lassign $low gateLow pvddLow pinLow
    lassign $high gateHigh pvddHigh pinHigh
    set gate [lmap a $gateLow b $gateHigh {
        list [lindex $a 0] [expr {(1 - $weight) * [lindex $a 1] + $weight * [lindex $b 1]}] \
            [expr {(1 - $weight) * [lindex $a 2] + $weight * [lindex $b 2]}]
    }]
    return [list $gate [expr {(1 - $weight) * $pvddLow + $weight * $pvddHigh}] \
        [expr {(1 - $weight) * $pinLow + $weight * $pinHigh}]]
}

# Bracketing entries of a sorted list of keys: lower index and weight
proc kerpa::calc::locate {keys value what path} {
    set first [lindex $keys 0]
    set last [lindex $keys end]
    if {$value < $first - 1e-3 || $value > $last + 1e-3} {
        error "kerpa::calc: $what $value lies outside the driver table of $path ($first to $last)"
    }
    if {[llength $keys] == 1} { return {0 0.0} }
    set low 0
    while {$low < [llength $keys] - 2 && $value > [lindex $keys [expr {$low + 1}]]} { incr low }
    set weight [expr {($value - [lindex $keys $low]) / double([lindex $keys [expr {$low + 1}]] - [lindex $keys $low])}]
    return [list $low [expr {max(0.0, min(1.0, $weight))}]]
}

# Gate harmonics, driver supply power and input power at n1 fingers and VGQ,
# linear in both
proc kerpa::calc::driverAt {table n1 vgq} {
    set groups [dict get $table groups]
    set point [dict get $table point]
    set counts [dict keys $groups]
    lassign [locate $counts $n1 N1 $point] low weight
    set entries {}
    foreach index [list $low [expr {min($low + 1, [llength $counts] - 1)}]] {
        set group [dict get $groups [lindex $counts $index]]
        lassign [locate [lmap entry $group { lindex $entry 0 }] $vgq VGQ $point] below share
        set upper [expr {min($below + 1, [llength $group] - 1)}]
        lappend entries [blendDrive [lrange [lindex $group $below] 1 end] [lrange [lindex $group $upper] 1 end] $share]
    }
    lassign [blendDrive {*}$entries $weight] gate pvdd pin
    return [dict create gate $gate pvdd $pvdd pin $pin]
}

proc kerpa::calc::driver {point n1 vgq} {
    variable tablesDir
    variable driverTables
    set path $tablesDir/driver_$point.tbl
    if {![info exists driverTables($path)]} { set driverTables($path) [readDriverTable $path] }
    return [driverAt $driverTables($path) $n1 $vgq]
}

# Gate waveform on count points of one period, without its mean
proc kerpa::calc::waveform {gate count} {
    set pi [expr {acos(-1)}]
    set values {}
    for {set m 0} {$m < $count} {incr m} {
        set theta [expr {2 * $pi * $m / $count}]
        set value 0.0
        foreach harmonic $gate {
            lassign $harmonic k re im
            set value [expr {$value + $re * cos($k * $theta) - $im * sin($k * $theta)}]
        }
        lappend values $value
    }
    return $values
}

# 10 to 90 % rise and fall times of a periodic gate waveform
proc kerpa::calc::edges {gate {f0 2.44e9}} {
    set count 1440
    set values [waveform $gate $count]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set start [lsearch -exact $values $low]
    set peak [lsearch -exact $values $high]
    set result {}
    foreach {from to} [list $start $peak $peak $start] sense {1 -1} {
        set span [expr {($to - $from + $count) % $count}]
        set times {}
        foreach fraction {0.1 0.9} {
            set level [expr {$sense > 0 ? $low + $fraction * ($high - $low) : $high - $fraction * ($high - $low)}]
            for {set step 1} {$step <= $span} {incr step} {
                set before [lindex $values [expr {($from + $step - 1) % $count}]]
                set after [lindex $values [expr {($from + $step) % $count}]]
                if {($after - $level) * $sense >= 0} {
                    lappend times [expr {$step - 1 + ($level - $before) / ($after - $before)}]
                    break
                }
            }
        }
        lappend result [expr {([lindex $times 1] - [lindex $times 0]) / ($count * $f0)}]
    }
    return $result
}

# ---------------------------------------------------------------
# Bias
# ---------------------------------------------------------------

proc kerpa::calc::bisect {command low high target {steps 40}} {
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$command $middle] < $target} { set low $middle } else { set high $middle }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Gate voltage of one M1 finger that carries density (A/um) at VDS = vxRest
proc kerpa::calc::vgqForDensity {corner density vxRest} {
    variable finger
    set current [expr {$density * [dict get $finger lv w]}]
    return [bisect [list apply {{corner vds vgs} { kerpa::calc::fingerCurrent $corner lv $vgs $vds }} $corner $vxRest] \
        0.0 1.32 $current]
}

proc kerpa::calc::densityForVgq {corner vgq vxRest} {
    variable finger
    return [expr {[fingerCurrent $corner lv $vgq $vxRest] / [dict get $finger lv w]}]
}

# VCAS from the replica stack: one finger of each device, M1 drain held at vxRest
proc kerpa::calc::vcasFor {corner vgq vpa vxRest} {
    set current [fingerCurrent $corner lv $vgq $vxRest]
    set vgs [bisect [list apply {{corner vds vgs} { kerpa::calc::fingerCurrent $corner hv $vgs $vds }} \
        $corner [expr {$vpa - $vxRest}]] 0.0 2.0 $current]
    return [expr {$vxRest + $vgs}]
}

# VCAS from the replica stack with its hv bulk at VSS, so the body bias of its
# cascode is the X level at rest
proc kerpa::calc::replicaVcas {corner vgq vpa vxRest} {
    loadStage $corner
    set current [lindex [lvCurrent $corner $vgq $vxRest] 0]
    set vgs [bisect [list apply {{corner vds vsb vgs} { lindex [kerpa::calc::hvCurrent $corner $vgs $vds $vsb] 0 }} \
        $corner [expr {$vpa - $vxRest}] $vxRest] 0.0 2.0 $current]
    return [expr {$vxRest + $vgs}]
}

# ---------------------------------------------------------------
# Stack and waveforms
# ---------------------------------------------------------------

# Cascode node and current of the stack for one gate and drain voltage
proc kerpa::calc::stack {corner n1 n2 vg vcas vd} {
    if {$vd <= 0} { return {0.0 0.0} }
    set low 0.0
    set high [expr {min($vd, $vcas)}]
    for {set step 0} {$step < 18} {incr step} {
        set vx [expr {0.5 * ($low + $high)}]
        set i1 [expr {$n1 * [fingerCurrent $corner lv $vg $vx]}]
        set i2 [expr {$n2 * [fingerCurrent $corner hv [expr {$vcas - $vx}] [expr {$vd - $vx}]]}]
        if {$i1 < $i2} { set low $vx } else { set high $vx }
    }
    set vx [expr {0.5 * ($low + $high)}]
    return [list [expr {$n1 * [fingerCurrent $corner lv $vg $vx]}] $vx]
}

# Sine of amplitude vg about vgq, clipped at clip times its amplitude and rescaled to vg
proc kerpa::calc::gate {vgq vg clip theta} {
    set s [expr {cos($theta) / $clip}]
    if {$s > 1} { set s 1.0 } elseif {$s < -1} { set s -1.0 }
    return [expr {$vgq + $vg * $s}]
}

# Cosine coefficients of an even waveform given on theta = 2 pi k / N, k = 0 .. N/2
proc kerpa::calc::fourier {half count} {
    set pi [expr {acos(-1)}]
    set result {}
    foreach harmonic {0 1 2 3} {
        set sum 0.0
        for {set k 0} {$k < $count} {incr k} {
            set index [expr {$k <= $count / 2 ? $k : $count - $k}]
            set sum [expr {$sum + [lindex $half $index] * cos($harmonic * 2 * $pi * $k / $count)}]
        }
        lappend result [expr {($harmonic == 0 ? 1.0 : 2.0) * $sum / $count}]
    }
    return $result
}

proc kerpa::calc::conduction {half count} {
    set peak [tcl::mathfunc::max {*}$half]
    set on 0
    for {set k 0} {$k < $count} {incr k} {
        set index [expr {$k <= $count / 2 ? $k : $count - $k}]
        if {[lindex $half $index] > 0.01 * $peak} { incr on }
    }
    return [expr {360.0 * $on / $count}]
}

# One period of the stack on the load line vd = vcenter - ropt a cos(theta)
proc kerpa::calc::period {corner n1 n2 vgq vg clip vcas vcenter ropt a} {
    variable samples
    set pi [expr {acos(-1)}]
    set currents {}
    set nodes {}
    for {set k 0} {$k <= $samples / 2} {incr k} {
        set theta [expr {2 * $pi * $k / $samples}]
        set vd [expr {$vcenter - $ropt * $a * cos($theta)}]
        lassign [stack $corner $n1 $n2 [gate $vgq $vg $clip $theta] $vcas $vd] current vx
        lappend currents $current
        lappend nodes $vx
    }
    return [list $currents $nodes]
}

# ---------------------------------------------------------------
# Off-core network
# ---------------------------------------------------------------

proc kerpa::calc::readNetwork {{path ""}} {
    variable repoDir
    if {$path eq ""} { set path $repoDir/bench/inc/network.inc }
    if {![file readable $path]} { error "kerpa::calc: network $path is missing" }
    set channel [open $path r]
    set values [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp -nocase {^\.param\s+(\w+)\s*=\s*([-0-9.eE+]+)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    close $channel
    foreach name {ld cm lm cb ql qc f0 rload} {
        if {![dict exists $values $name]} { error "kerpa::calc: network $path lacks .param $name" }
    }
    return $values
}

proc kerpa::calc::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc kerpa::calc::cmul {a b} {
    lassign $a p q; lassign $b r s
    list [expr {$p * $r - $q * $s}] [expr {$p * $s + $q * $r}]
}
proc kerpa::calc::cinv {a} {
    lassign $a p q
    set m [expr {$p * $p + $q * $q}]
    list [expr {$p / $m}] [expr {-$q / $m}]
}
proc kerpa::calc::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# Impedance at RFOUT, network efficiency and load voltage per drain current at f
proc kerpa::calc::networkAt {network cdev f} {
    dict with network {}
    set w0 [expr {2 * acos(-1) * $f0}]
    set w  [expr {2 * acos(-1) * $f}]
    set zld  [list [expr {$w0 * $ld / $ql}] [expr {$w * $ld}]]
    set zcm  [list [expr {1.0 / ($w0 * $cm * $qc)}] [expr {-1.0 / ($w * $cm)}]]
    set zarm [list [expr {$w0 * $lm / $ql + 1.0 / ($w0 * $cb * $qc) + $rload}] [expr {$w * $lm - 1.0 / ($w * $cb)}]]
    set ydev [list 0.0 [expr {$w * $cdev}]]
    set y [cadd [cadd [cinv $zld] [cinv $zcm]] [cadd [cinv $zarm] $ydev]]
    set z [cinv $y]
    set armCurrent [cabs [cmul $z [cinv $zarm]]]
    set efficiency [expr {$armCurrent ** 2 * $rload / [lindex $z 0]}]
    return [dict create z $z efficiency $efficiency transfer [expr {$armCurrent * $rload}] rld [expr {$w0 * $ld / $ql}]]
}

proc kerpa::calc::network {{cdev ""} {values ""}} {
    variable design
    if {$cdev eq ""} { set cdev [dict get $design cdev] }
    if {$values eq ""} { set values [readNetwork] }
    set fundamental [networkAt $values $cdev [dict get $values f0]]
    set second      [networkAt $values $cdev [expr {2 * [dict get $values f0]}]]
    return [dict create ropt [lindex [dict get $fundamental z] 0] xopt [lindex [dict get $fundamental z] 1] \
        efficiency [dict get $fundamental efficiency] rld [dict get $fundamental rld] \
        rejection [expr {20 * log10([dict get $fundamental transfer] / [dict get $second transfer])}]]
}

# Element impedances at k f0. Each part's loss is a series resistance fixed at
# f0, as in bench/inc/network.inc.
proc kerpa::calc::elements {values k} {
    dict with values {}
    set w0 [expr {2 * acos(-1) * $f0}]
    set w  [expr {$k * $w0}]
    return [list \
        [list [expr {$w0 * $ld / $ql}] [expr {$w * $ld}]] \
        [list [expr {1.0 / ($w0 * $cm * $qc)}] [expr {-1.0 / ($w * $cm)}]] \
        [list [expr {$w0 * $lm / $ql + 1.0 / ($w0 * $cb * $qc) + $rload}] [expr {$w * $lm - 1.0 / ($w * $cb)}]]]
}

# Impedance that the network alone presents at RFOUT
proc kerpa::calc::networkImpedance {values k} {
    lassign [elements $values $k] zld zcm zarm
    return [cinv [cadd [cadd [cinv $zld] [cinv $zcm]] [cinv $zarm]]]
}

# Load voltage per RFOUT voltage
proc kerpa::calc::networkTransfer {values k} {
    lassign [elements $values $k] - - zarm
    set y [cinv $zarm]
    return [list [expr {[dict get $values rload] * [lindex $y 0]}] [expr {[dict get $values rload] * [lindex $y 1]}]]
}

# DC resistance from VPA to RFOUT: the loss resistance of LD
proc kerpa::calc::networkDrop {values} {
    dict with values {}
    return [expr {2 * acos(-1) * $f0 * $ld / $ql}]
}

# Network for a load line ropt with cdrain on RFOUT: LM sets the real part with
# CB kept, CM cancels the rest. When the drain alone has more capacitance than
# the match wants, CM stays at its floor and LD is shortened instead.
proc kerpa::calc::tuneNetwork {ropt cdrain {values ""}} {
    if {$values eq ""} { set values [readNetwork] }
    set w0 [expr {2 * acos(-1) * [dict get $values f0]}]
    set ql [dict get $values ql]
    set qc [dict get $values qc]
    set cmFloor 0.1e-12
    set feed [dict get $values ld]

    set low 0.0
    set high 600.0
    for {set step 0} {$step < 50} {incr step} {
        set reactance [expr {0.5 * ($low + $high)}]
        dict set values lm [expr {($reactance + 1.0 / ($w0 * [dict get $values cb])) / $w0}]
        dict set values ld $feed
        lassign [elements $values 1] zld - zarm
        set needed [expr {-([lindex [cinv $zld] 1] + [lindex [cinv $zarm] 1] + $w0 * $cdrain)}]
        set cm [expr {$needed * (1 + 1.0 / ($qc * $qc)) / $w0}]
        if {$cm < $cmFloor} {
            dict set values cm $cmFloor
            set ycm [lindex [cinv [lindex [elements $values 1] 1]] 1]
            set short [expr {[lindex [cinv $zarm] 1] + $w0 * $cdrain + $ycm}]
            dict set values ld [expr {1.0 / ($w0 * (1 + 1.0 / ($ql * $ql)) * $short)}]
        } else {
            dict set values cm $cm
        }
        set z [cinv [cadd [cinv [networkImpedance $values 1]] [list 0.0 [expr {$w0 * $cdrain}]]]]
        if {[lindex $z 0] < $ropt} { set low $reactance } else { set high $reactance }
    }
    if {abs([lindex $z 0] - $ropt) > 0.01 * $ropt} {
        error "kerpa::calc: no network of this form gives $ropt ohm with [format %.2g $cdrain] F on RFOUT"
    }
    return $values
}

# Network for a load line with the most 2f0 rejection at an efficiency of at
# least networkFloor, over a few drain feeds and DC blocks
proc kerpa::calc::chooseNetwork {ropt cdrain} {
    variable networkFloor
    set floor $networkFloor
    set base [readNetwork]
    set best ""
    foreach ld {4e-9 5e-9 6e-9 7.5e-9 9e-9} {
        foreach cb {0.8e-12 1.0e-12 1.3e-12 1.6e-12 2.0e-12 2.5e-12} {
            if {[catch {tuneNetwork $ropt $cdrain [dict replace $base ld $ld cb $cb]} values]} continue
            set figures [network $cdrain $values]
            if {[dict get $figures efficiency] < $floor} continue
            if {$best eq "" || [dict get $figures rejection] > [dict get $bestFigures rejection]} {
                set best $values
                set bestFigures $figures
            }
        }
    }
    if {$best eq ""} { error "kerpa::calc: no network reaches $ropt ohm at [expr {100 * $floor}] % efficiency" }
    return $best
}

# ---------------------------------------------------------------
# Operating point with the knee
# ---------------------------------------------------------------

# The load line needs I1, and I1 needs the load line. The fundamental a that
# sets the swing is found by regula falsi on a - I1(a), which falls in a.
# This model is quasi-static: it leaves out every charge and M2's gate
# resistance, which predict below carries.
proc kerpa::calc::evaluate {corner vdd vpa n1 n2 vgq vg clip args} {
    variable design
    variable samples
    set options [dict merge {ropt "" rld "" efficiency "" vcas ""} $args]
    foreach name {ropt rld efficiency} {
        if {[dict get $options $name] eq ""} { dict set options $name [dict get [network] $name] }
    }
    set ropt [dict get $options ropt]
    set rld  [dict get $options rld]
    set vcas [dict get $options vcas]
    if {$vcas eq ""} { set vcas [vcasFor $corner $vgq $vpa [dict get $design vxRest]] }

    set i0 0.0
    foreach pass {1 2} {
        set vcenter [expr {$vpa - $i0 * $rld}]
        set low 0.0
        set high [expr {$vcenter / $ropt}]
        set fLow  [expr {[lindex [fourier [lindex [period $corner $n1 $n2 $vgq $vg $clip $vcas $vcenter $ropt $low] 0] $samples] 1] - $low}]
        set fHigh [expr {[lindex [fourier [lindex [period $corner $n1 $n2 $vgq $vg $clip $vcas $vcenter $ropt $high] 0] $samples] 1] - $high}]
        set side 0
        for {set step 0} {$step < 14} {incr step} {
            set a [expr {($low * $fHigh - $high * $fLow) / ($fHigh - $fLow)}]
            set fa [expr {[lindex [fourier [lindex [period $corner $n1 $n2 $vgq $vg $clip $vcas $vcenter $ropt $a] 0] $samples] 1] - $a}]
            if {abs($fa) < 1e-7} break
            if {$fa > 0} {
                set low $a; set fLow $fa
                if {$side == 1} { set fHigh [expr {$fHigh / 2}] }
                set side 1
            } else {
                set high $a; set fHigh $fa
                if {$side == -1} { set fLow [expr {$fLow / 2}] }
                set side -1
            }
        }
        lassign [period $corner $n1 $n2 $vgq $vg $clip $vcas $vcenter $ropt $a] half nodes
        lassign [fourier $half $samples] i0 i1 i2 i3
    }

    set pDrain [expr {0.5 * $ropt * $i1 * $i1}]
    set pDc    [expr {$vpa * $i0}]
    set pLoad  [expr {$pDrain * [dict get $options efficiency]}]
    set pTotal [expr {$pDc + [dict get $design pdriver] * ($vdd / 1.2) ** 2 + [dict get $design pbias]}]
    set h2 [expr {$i1 > 0 && abs($i2) > 0 ? 20 * log10(abs($i2) / $i1) : -999.0}]
    set vdMin [expr {$vcenter - $ropt * $i1}]
    set vdMax [expr {$vcenter + $ropt * $i1}]

    return [dict create corner $corner vdd $vdd vpa $vpa n1 $n1 n2 $n2 vgq $vgq vg $vg clip $clip vcas $vcas \
        i0 $i0 i1 $i1 i2 $i2 i3 $i3 ipeak [tcl::mathfunc::max {*}$half] conduction [conduction $half $samples] \
        h2 $h2 pdrain $pDrain pdc $pDc pload $pLoad \
        drainEff [expr {$pDc > 0 ? $pDrain / $pDc : 0.0}] \
        pae [expr {($pLoad - [dict get $design pin]) / $pTotal}] \
        vdmin $vdMin vxmax [tcl::mathfunc::max {*}$nodes] vxmin [tcl::mathfunc::min {*}$nodes] \
        vdshv [expr {$vdMax - [lindex $nodes end]}] ropt $ropt]
}

# Worst of a list of results, by the larger (or smaller) value of key
proc kerpa::calc::worst {results key {sense max}} {
    set best [lindex $results 0]
    foreach result [lrange $results 1 end] {
        set value [dict get $result $key]
        set held [dict get $best $key]
        if {($sense eq "max" && $value > $held) || ($sense eq "min" && $value < $held)} { set best $result }
    }
    return $best
}

# ---------------------------------------------------------------
# Dynamic stage
# ---------------------------------------------------------------

# Node X where the M1 and M2 currents agree, for the first time step
proc kerpa::calc::restingX {corner n1 n2 vg vgate vd} {
    set low -0.1
    set high [expr {min($vd, $vgate)}]
    for {set step 0} {$step < 30} {incr step} {
        set vx [expr {0.5 * ($low + $high)}]
        set i1 [expr {$n1 * [lindex [lvCurrent $corner $vg $vx] 0]}]
        set i2 [expr {$n2 * [lindex [hvCurrent $corner [expr {$vgate - $vx}] [expr {$vd - $vx}] $vx] 0]}]
        if {$i1 < $i2} { set low $vx } else { set high $vx }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Samples of vdc + sum Re(phasor exp(j k theta)) and of its time slope
proc kerpa::calc::samplesOf {mean phasors count} {
    variable f0
    set w [expr {2 * acos(-1) * $f0}]
    set values {}
    set slopes {}
    for {set m 0} {$m < $count} {incr m} {
        set theta [expr {2 * acos(-1) * $m / $count}]
        set value $mean
        set slope 0.0
        foreach phasor $phasors {
            lassign $phasor k re im
            set c [expr {cos($k * $theta)}]
            set s [expr {sin($k * $theta)}]
            set value [expr {$value + $re * $c - $im * $s}]
            set slope [expr {$slope - $k * $w * ($re * $s + $im * $c)}]
        }
        lappend values $value
        lappend slopes $slope
    }
    return [list $values $slopes]
}

# DC and phasors 1 .. count of one period of samples
proc kerpa::calc::phasors {samples count} {
    set n [llength $samples]
    set sum 0.0
    foreach value $samples { set sum [expr {$sum + $value}] }
    set result [list [expr {$sum / $n}]]
    for {set k 1} {$k <= $count} {incr k} {
        set re 0.0
        set im 0.0
        set m 0
        foreach value $samples {
            set theta [expr {2 * acos(-1) * $k * $m / $n}]
            set re [expr {$re + $value * cos($theta)}]
            set im [expr {$im - $value * sin($theta)}]
            incr m
        }
        lappend result [list $k [expr {2 * $re / $n}] [expr {2 * $im / $n}]]
    }
    return $result
}

# One period of the stack in the time domain. Node X, the internal cascode gate
# behind M2's gate resistance, M2's body and the Ccas node are integrated with
# the finger charges, by second-order backward differences with the charges
# taken at each step's predicted voltages, until the period repeats.
#
# The kit puts a bulk resistance of about 1 kohm a finger behind M2's body,
# so at 2.44 GHz the body of a wide M2 floats on its junctions and gate and
# only its mean is held at VSS. Likewise Ccas holds VCAS at RF and the
# replica only its mean. Both means are restored after each period, since
# settling them through their resistances would take tens of periods.
proc kerpa::calc::stackPeriod {corner n1 n2 vgq gate vcas vdc drain circuit {start {}}} {
    variable steps
    variable runPeriods
    variable f0
    variable stage
    loadStage $corner
    dict with circuit {}
    set dt [expr {1.0 / ($f0 * $steps)}]
    set invRg [expr {1.0 / max([gateResistance $corner hv $n2], 1e-3)}]
    set invRb [expr {1.0 / [bodyResistance $corner $n2]}]
    set held [expr {$ccas <= 0}]

    lassign [samplesOf $vgq $gate $steps] gateValues gateSlopes
    lassign [samplesOf $vdc $drain $steps] drainValues drainSlopes

    if {$start eq ""} {
        set vx [restingX $corner $n1 $n2 [lindex $gateValues 0] $vcas [lindex $drainValues 0]]
        set vgi $vcas
        set vc $vcas
        set vb 0.0
        set least $runPeriods
    } else {
        lassign $start vx vgi vc vb
        set least 2
    }
    lassign [list $vx $vgi $vc $vb] px pgi pc pb
    lassign [list $vx $vgi $vc $vb] ppx ppgi ppc ppb
    set first 1
    set startX $vx

    for {set period 0} {$period < $runPeriods + 3} {incr period} {
        set drainCurrent {}
        set nodeX {}
        set innerGate {}
        set body {}
        set cascode {}
        set channel {}
        for {set m 0} {$m < $steps} {incr m} {
            set vg [lindex $gateValues $m]
            set vgSlope [lindex $gateSlopes $m]
            set vd [lindex $drainValues $m]
            set vdSlope [lindex $drainSlopes $m]

            # d/dt v = a v - h
            if {$first} {
                set a [expr {1.0 / $dt}]
                foreach name {x gi c b} { set h$name [expr {[set p$name] / $dt}] }
                set first 0
            } else {
                set a [expr {1.5 / $dt}]
                foreach name {x gi c b} { set h$name [expr {(4 * [set p$name] - [set pp$name]) / (2 * $dt)}] }
            }

            # linear predictor as the first Newton guess
            set vx [expr {2 * $px - $ppx}]
            set vgi [expr {2 * $pgi - $ppgi}]
            set vb [expr {2 * $pb - $ppb}]

            # Charges are taken at the predicted voltages of this step, where
            # the differences take the slopes. The body column and row follow
            # from charge neutrality.
            lassign [charges $stage($corner,lvCharge) $vg $vx] cdg1 cdd1
            lassign [hvCharges $corner [expr {$vgi - $vx}] [expr {$vd - $vx}] [expr {$vx - $vb}]] \
                cgg cgs cgd csg css csd cdg cds cdd
            set cgb [expr {-($cgg + $cgs + $cgd)}]
            set csb [expr {-($csg + $css + $csd)}]
            set cdb [expr {-($cdg + $cds + $cdd)}]
            set cbg [expr {-($cgg + $csg + $cdg)}]
            set cbs [expr {-($cgs + $css + $cds)}]
            set cbd [expr {-($cgd + $csd + $cdd)}]
            set cbb [expr {-($cgb + $csb + $cdb)}]
            set cxx [expr {$n1 * $cdd1 + $n2 * $css + $wireX}]

            for {set iteration 0} {$iteration < 20} {incr iteration} {
                lassign [lvCurrent $corner $vg $vx] i1 - i1d
                lassign [hvCurrent $corner [expr {$vgi - $vx}] [expr {$vd - $vx}] [expr {$vx - $vb}]] i2 i2g i2d i2b
                set dX [expr {$a * $vx - $hx}]
                set dG [expr {$a * $vgi - $hgi}]
                set dB [expr {$a * $vb - $hb}]
                set fx [expr {$n2 * $i2 - $n1 * $i1 - ($cxx * $dX + $n2 * ($csg * $dG + $csb * $dB + $csd * $vdSlope) \
                    + $n1 * $cdg1 * $vgSlope)}]
                set fg [expr {($vc - $vgi) * $invRg - $n2 * ($cgg * $dG + $cgs * $dX + $cgb * $dB + $cgd * $vdSlope)}]
                set fb [expr {-$vb * $invRb - $n2 * ($cbg * $dG + $cbs * $dX + $cbb * $dB + $cbd * $vdSlope)}]
                set jxx [expr {-$n2 * ($i2g + $i2d - $i2b) - $n1 * $i1d - $cxx * $a}]
                set jxg [expr {$n2 * ($i2g - $csg * $a)}]
                set jxb [expr {-$n2 * ($i2b + $csb * $a)}]
                set jgx [expr {-$n2 * $cgs * $a}]
                set jgg [expr {-$invRg - $n2 * $cgg * $a}]
                set jgb [expr {-$n2 * $cgb * $a}]
                set jbx [expr {-$n2 * $cbs * $a}]
                set jbg [expr {-$n2 * $cbg * $a}]
                set jbb [expr {-$invRb - $n2 * $cbb * $a}]

                # the Ccas node is linear in vc, so it is eliminated into the gate row
                if {$held} {
                    set fc 0.0
                    set jcc 1.0
                } else {
                    set fc [expr {($vcas - $vc) / $casFeed - ($vc - $vgi) * $invRg - $ccas * ($a * $vc - $hc)}]
                    set jcc [expr {-1.0 / $casFeed - $invRg - $ccas * $a}]
                    set fg [expr {$fg - $invRg * $fc / $jcc}]
                    set jgg [expr {$jgg - $invRg * $invRg / $jcc}]
                }
                lassign [solve3 [list $jxx $jxg $jxb $jgx $jgg $jgb $jbx $jbg $jbb] \
                    [list [expr {-$fx}] [expr {-$fg}] [expr {-$fb}]]] dx dg db
                set dx [expr {max(-0.2, min(0.2, $dx))}]
                set dg [expr {max(-0.2, min(0.2, $dg))}]
                set db [expr {max(-0.2, min(0.2, $db))}]
                set vx [expr {$vx + $dx}]
                set vgi [expr {$vgi + $dg}]
                set vb [expr {$vb + $db}]
                if {!$held} { set vc [expr {$vc - ($fc + $invRg * $dg) / $jcc}] }
                if {abs($dx) < 1e-7 && abs($dg) < 1e-7 && abs($db) < 1e-7} break
            }

            lassign [lvCurrent $corner $vg $vx] i1
            lassign [hvCurrent $corner [expr {$vgi - $vx}] [expr {$vd - $vx}] [expr {$vx - $vb}]] i2
            lappend drainCurrent [expr {$n2 * ($i2 + $cdg * ($a * $vgi - $hgi) + $cds * ($a * $vx - $hx) \
                + $cdb * ($a * $vb - $hb) + $cdd * $vdSlope) + $wireDrain * $vdSlope}]
            lappend nodeX $vx
            lappend innerGate $vgi
            lappend body $vb
            lappend cascode $vc
            lappend channel [expr {$n1 * $i1}]
            lassign [list $px $pgi $pc $pb] ppx ppgi ppc ppb
            lassign [list $vx $vgi $vc $vb] px pgi pc pb
        }

        set mean [expr {[tcl::mathop::+ {*}$body] / $steps}]
        foreach name {vb pb ppb} { set $name [expr {[set $name] - $mean}] }
        set shift [expr {$held ? 0.0 : $vcas - [tcl::mathop::+ {*}$cascode] / $steps}]
        foreach name {vc pc ppc vgi pgi ppgi} { set $name [expr {[set $name] + $shift}] }
        if {$period >= $least - 1 && abs($vx - $startX) < 2e-4 && abs($mean) < 2e-4 && abs($shift) < 2e-4} break
        set startX $vx
    }
    return [dict create drain $drainCurrent x $nodeX gateInner $innerGate body $body channel $channel \
        vd $drainValues vg $gateValues state [list $vx $vgi $vc $vb]]
}

# Solution of a 3 x 3 system (row-major) by Cramer's rule
proc kerpa::calc::solve3 {matrix right} {
    lassign $matrix a b c d e f g h i
    set determinant [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
    set result {}
    foreach column {0 1 2} {
        set m $matrix
        foreach row {0 1 2} { lset m [expr {3 * $row + $column}] [lindex $right $row] }
        lassign $m a b c d e f g h i
        lappend result [expr {($a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)) / $determinant}]
    }
    return $result
}

# Drain harmonics against the network, by damped fixed-point steps. The drain
# capacitance cdrain is moved into the network for the iteration only, which
# keeps the steps stable. The port current keeps all of it.
proc kerpa::calc::solveStage {corner n1 n2 vgq gate vcas vpa network circuit} {
    variable drainHarmonics
    variable f0
    set w [expr {2 * acos(-1) * $f0}]
    set drop [networkDrop $network]
    loadStage $corner
    set cdrain [expr {$n2 * [lindex [hvCharges $corner [expr {$vcas - 0.5}] [expr {$vpa - 0.5}] 0.5] 8] \
        + [dict get $circuit wireDrain]}]

    set impedances {}
    for {set k 1} {$k <= $drainHarmonics} {incr k} {
        lappend impedances [cinv [cadd [cinv [networkImpedance $network $k]] [list 0.0 [expr {$k * $w * $cdrain}]]]]
    }

    set drain {}
    for {set k 1} {$k <= $drainHarmonics} {incr k} { lappend drain [list $k 0.0 0.0] }
    set vdc $vpa
    set converged 0
    set state {}
    set relax 0.7
    set previous {}
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set period [stackPeriod $corner $n1 $n2 $vgq $gate $vcas $vdc $drain $circuit $state]
        set state [dict get $period state]
        set currents [phasors [dict get $period drain] $drainHarmonics]
        set i0 [lindex $currents 0]
        set updates [list [expr {$vpa - $i0 * $drop - $vdc}]]
        foreach phasor [lrange $currents 1 end] voltage $drain impedance $impedances {
            lassign $phasor k ire iim
            lassign $voltage - vre vim
            set remainder [list [expr {$ire + $k * $w * $cdrain * $vim}] [expr {$iim - $k * $w * $cdrain * $vre}]]
            lassign [cmul $impedance $remainder] nre nim
            lappend updates [expr {-$nre - $vre}] [expr {-$nim - $vim}]
        }
        set change [tcl::mathfunc::max {*}[lmap update $updates { expr {abs($update)} }]]
        if {$change < 2e-4} {
            set converged 1
            break
        }

        # Deep in the knee the steps overshoot, so they are damped harder once
        # they turn back.
        if {$previous ne "" && [tcl::mathop::+ {*}[lmap a $updates b $previous { expr {$a * $b} }]] < 0} {
            set relax [expr {max(0.1, 0.6 * $relax)}]
        }
        set previous $updates
        set vdc [expr {$vdc + $relax * [lindex $updates 0]}]
        set next {}
        foreach voltage $drain {re im} [lrange $updates 1 end] {
            lassign $voltage k vre vim
            lappend next [list $k [expr {$vre + $relax * $re}] [expr {$vim + $relax * $im}]]
        }
        set drain $next
    }

    set loads {}
    foreach voltage $drain {
        lassign $voltage k re im
        lappend loads [cmul [networkTransfer $network $k] [list $re $im]]
    }
    set rload [dict get $network rload]
    set pload [expr {[cabs [lindex $loads 0]] ** 2 / (2 * $rload)}]
    set first [lrange [lindex $currents 1] 1 2]
    set second [lrange [lindex $currents 2] 1 2]

    set x [dict get $period x]
    set vdsHv [lmap d [dict get $period vd] s $x { expr {$d - $s} }]
    set channel [dict get $period channel]
    set peak [tcl::mathfunc::max {*}$channel]
    set on 0
    foreach value $channel { if {$value > 0.01 * $peak} { incr on } }

    return [dict create converged $converged iterations $iteration cdrain $cdrain vdc $vdc drainVoltages $drain \
        i0 $i0 currents [lrange $currents 1 end] pload $pload \
        h2 [expr {20 * log10([cabs [lindex $loads 1]] / [cabs [lindex $loads 0]])}] \
        i2i1 [expr {20 * log10([cabs $second] / [cabs $first])}] \
        pvpa [expr {$vpa * $i0}] conduction [expr {360.0 * $on / [llength $channel]}] \
        vxmax [tcl::mathfunc::max {*}$x] vdmin [tcl::mathfunc::min {*}[dict get $period vd]] \
        vdsHvMax [tcl::mathfunc::max {*}$vdsHv] \
        gateInner [list [tcl::mathfunc::min {*}[dict get $period gateInner]] [tcl::mathfunc::max {*}[dict get $period gateInner]]]]
}

proc kerpa::calc::supplyPoint {name} {
    variable points
    foreach {pointName corner vdd vpa} $points {
        if {$pointName eq $name} { return [list $corner $vdd $vpa] }
    }
    error "kerpa::calc: unknown supply point '$name'"
}

# Prediction at the load for one supply point. settings may override the
# design entries and give network (element values), gate (harmonics in place
# of the driver table) and circuit.
proc kerpa::calc::predict {name args} {
    variable design
    variable circuit
    set settings [dict merge $design [dict create network "" gate "" circuit $circuit] $args]
    foreach key {n1 n2 density vxRest pbias network gate} { set $key [dict get $settings $key] }
    set parts [dict get $settings circuit]

    lassign [supplyPoint $name] corner vdd vpa
    set vgq [vgqForDensity $corner $density $vxRest]
    set vcas [replicaVcas $corner $vgq $vpa $vxRest]
    if {$network eq ""} { set network [readNetwork] }
    if {$gate eq ""} {
        set drive [driver $name $n1 $vgq]
    } else {
        set drive [dict create gate $gate pvdd 0.0 pin 0.0]
    }
    set gate [dict get $drive gate]
    set result [solveStage $corner $n1 $n2 $vgq $gate $vcas $vpa $network $parts]
    set pvdd [dict get $drive pvdd]
    set pinput [dict get $drive pin]
    set pload [dict get $result pload]
    set pvpa [dict get $result pvpa]
    lassign [edges $gate] rise fall
    return [dict merge $result [dict create point $name corner $corner vdd $vdd vpa $vpa \
        n1 $n1 n2 $n2 density $density vxRest $vxRest vgq $vgq vcas $vcas \
        vg1 [cabs [lrange [lindex $gate 0] 1 2]] rise $rise fall $fall \
        pvdd $pvdd pinput $pinput pdc [expr {$pvpa + $pvdd + $pbias}] \
        drainEff [expr {$pload / $pvpa}] \
        paeStage [expr {($pload - $pinput) / ($pvpa + $pvdd)}] \
        pae [expr {($pload - $pinput) / ($pvpa + $pvdd + $pbias)}]]]
}

# ---------------------------------------------------------------
# Reports
# ---------------------------------------------------------------

proc kerpa::calc::dbm {watts} { expr {$watts > 0 ? 10 * log10($watts / 1e-3) : -99.0} }

proc kerpa::calc::stageHeader {} {
    format "%-10s %5s %5s %5s %5s %5s %5s %6s %6s %6s %6s %5s %5s %6s %5s %5s" \
        point VDD VPA VGQ VCAS Vg1 rise I0/mA PL/dBm H2/dBc I2/I1 ηd/% PAE/% Pdc/mW vxmax vdshv
}

# A prediction whose drain harmonics did not settle is marked with a '?'
proc kerpa::calc::stageRow {result} {
    dict with result {}
    format "%-10s %5.2f %5.2f %5.3f %5.3f %5.3f %5.0f %6.2f %6.2f %6.1f %6.1f %5.1f %5.1f %6.2f %5.2f %5.2f%s" \
        $point $vdd $vpa $vgq $vcas $vg1 [expr {$rise * 1e12}] [expr {$i0 * 1e3}] [dbm $pload] $h2 $i2i1 \
        [expr {100 * $drainEff}] [expr {100 * $pae}] [expr {$pdc * 1e3}] $vxmax $vdsHvMax \
        [expr {$converged ? "" : " ?"}]
}

proc kerpa::calc::designReport {args} {
    variable points
    variable design
    set settings [dict merge $design $args]
    set results {}
    set lines {}
    foreach {name corner vdd vpa} $points {
        lappend results [predict $name {*}$args]
    }
    set net [network [dict get [lindex $results 0] cdrain]]
    lappend lines [format "N1 %d  N2 %d  density %.3g A/um  X at rest %.2f V  M2 gate resistance %.1f ohm" \
        [dict get $settings n1] [dict get $settings n2] [dict get $settings density] [dict get $settings vxRest] \
        [gateResistance typ hv [dict get $settings n2]]]
    lappend lines [format "network with %.2f pF of stack on RFOUT: R %.1f ohm  X %.1f ohm  efficiency %.3f  rLD %.2f ohm  2f0 rejection %.1f dB" \
        [expr {1e12 * [dict get [lindex $results 0] cdrain]}] [dict get $net ropt] [dict get $net xopt] \
        [dict get $net efficiency] [dict get $net rld] [dict get $net rejection]]
    lappend lines "rise: 10 to 90 % of the gate swing from the driver table, in ps; H2 and PL at the load, I2/I1 at RFOUT"
    lappend lines [stageHeader]
    foreach result $results { lappend lines [stageRow $result] }
    return [list [join $lines \n] $results]
}

# I2/I1 map of the quasi-static model, VGQ against clip, at one supply point
proc kerpa::calc::map {name vgqList clipList args} {
    variable points
    variable design
    set settings [dict merge $design $args]
    foreach {pointName corner vdd vpa} $points {
        if {$pointName ne $name} continue
        set vg [expr {[dict get $settings vgNom] * $vdd / 1.2}]
        set rows {}
        foreach vgq $vgqList {
            foreach clip $clipList {
                set result [evaluate $corner $vdd $vpa [dict get $settings n1] [dict get $settings n2] $vgq $vg $clip]
                lappend rows [list $vgq $clip [dict get $result h2] [dbm [dict get $result pload]] \
                    [expr {100 * [dict get $result drainEff]}] [expr {1e6 * [densityForVgq $corner $vgq [dict get $settings vxRest]]}]]
            }
        }
        return $rows
    }
    error "kerpa::calc: unknown supply point '$name'"
}

# ---------------------------------------------------------------
# Sizing grid
# ---------------------------------------------------------------

# Drain capacitance of a stack at rest, for tuning its network: the quadrature
# part of the port current under a small drain swing at f0, at typ with the
# design's bias density
proc kerpa::calc::stackCapacitance {n1 n2 vxRest} {
    variable circuit
    variable design
    variable f0
    set vgq [vgqForDensity typ [dict get $design density] $vxRest]
    set vcas [replicaVcas typ $vgq 1.8 $vxRest]
    set swing 0.01
    set period [stackPeriod typ $n1 $n2 $vgq {} $vcas 1.8 [list [list 1 $swing 0.0]] $circuit]
    lassign [lindex [phasors [dict get $period drain] 1] 1] - re im
    return [expr {$im / (2 * acos(-1) * $f0 * $swing)}]
}

# VCAS that the built replica reaches at a supply point: the frozen design's
proc kerpa::calc::vcasLimit {name} {
    variable design
    variable vcasLimits
    if {![info exists vcasLimits($name)]} {
        lassign [supplyPoint $name] corner vdd vpa
        set vgq [vgqForDensity $corner [dict get $design density] [dict get $design vxRest]]
        set vcasLimits($name) [replicaVcas $corner $vgq $vpa [dict get $design vxRest]]
    }
    return $vcasLimits($name)
}

# Judges one size point by point, hardest first, and stops at the first miss.
# A size whose VCAS at either slow corner lies above the built design's is
# refused before it is run, since the replica sits on VPA and has no more
# headroom there. It returns {verdict results}, where verdict is pass or the
# first failing figure.
proc kerpa::calc::judge {settings} {
    variable targets
    foreach name {slow_cold slow_hot} {
        lassign [supplyPoint $name] corner vdd vpa
        set vgq [vgqForDensity $corner [dict get $settings density] [dict get $settings vxRest]]
        if {[replicaVcas $corner $vgq $vpa [dict get $settings vxRest]] > [vcasLimit $name] + 1e-3} {
            return [list "$name vcas" {}]
        }
    }
    set results {}
    foreach name {slow_hot slow_cold typ fast_hot xing_lo_hi xing_hi_lo} {
        set result [predict $name {*}$settings]
        lappend results $result
        if {![dict get $result converged]} { return [list "$name unsettled" $results] }
        if {$name in {slow_hot slow_cold}} {
            if {[dbm [dict get $result pload]] < [dict get $targets poutDbm]} { return [list "$name pout" $results] }
            if {[dict get $result pae] < [dict get $targets pae]} { return [list "$name pae" $results] }
        }
        if {$name eq "typ" && 1e3 * [dict get $result pdc] > [dict get $targets activeMw]} {
            return [list "typ power" $results]
        }
        if {[dict get $result h2] > [dict get $targets h2Dbc]} { return [list "$name h2" $results] }
    }
    return [list pass $results]
}

# Every size of the grid, judged, as records {settings ropt verdict results}
proc kerpa::calc::sizingGrid {n1List n2List densityList vxList roptList channel} {
    set records {}
    foreach n1 $n1List {
        foreach n2 $n2List {
            foreach vxRest $vxList {
                set cdrain [stackCapacitance $n1 $n2 $vxRest]
                foreach ropt $roptList {
                    if {[catch {chooseNetwork $ropt $cdrain} network]} {
                        puts $channel [format "%4d %4d %5.2f %5.1f   no network: %s" $n1 $n2 $vxRest $ropt $network]
                        continue
                    }
                    foreach density $densityList {
                        set settings [list n1 $n1 n2 $n2 density $density vxRest $vxRest network $network]
                        lassign [judge $settings] verdict results
                        set line [format "%4d %4d %5.2f %5.1f %5.1f  %-18s" $n1 $n2 $vxRest $ropt [expr {$density * 1e6}] $verdict]
                        if {[llength $results] > 0} {
                            set first [lindex $results 0]
                            append line [format " slow_hot PL %6.2f dBm PAE %5.1f %% H2 %6.1f dBc" \
                                [dbm [dict get $first pload]] [expr {100 * [dict get $first pae]}] [dict get $first h2]]
                            lappend records [list $settings $ropt $verdict $results]
                        }
                        puts $channel $line
                        flush $channel
                    }
                }
            }
        }
    }
    return $records
}

proc kerpa::calc::sizeLine {settings ropt} {
    set network [dict get $settings network]
    format "N1 %d  N2 %d  density %.3g A/um  X at rest %.2f V  Ropt %.0f ohm  (LD %.2f nH  CM %.2f pF  LM %.2f nH  CB %.2f pF)" \
        [dict get $settings n1] [dict get $settings n2] [dict get $settings density] [dict get $settings vxRest] $ropt \
        [expr {1e9 * [dict get $network ld]}] [expr {1e12 * [dict get $network cm]}] \
        [expr {1e9 * [dict get $network lm]}] [expr {1e12 * [dict get $network cb]}]
}

# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------

proc kerpa::calc::range {start stop step} {
    set values {}
    for {set k 0} {$start + $k * $step <= $stop + 1e-9} {incr k} {
        lappend values [format %.4g [expr {$start + $k * $step}]]
    }
    return $values
}

proc kerpa::calc::main {argv} {
    variable repoDir
    variable points
    variable design
    set command [lindex $argv 0]
    set options [lrange $argv 1 end]
    foreach {key value} $options {
        if {![dict exists $design [string trimleft $key -]]} { error "kerpa::calc: unknown option $key" }
        dict set design [string trimleft $key -] $value
    }

    switch -- $command {
        design {
            puts [lindex [designReport] 0]
        }
        widths {
            set ratio [expr {double([dict get $design n2]) / [dict get $design n1]}]
            puts [stageHeader]
            foreach n [range 80 320 40] {
                set n2 [expr {2 * max(1, int(round($n * $ratio / 2)))}]
                puts "N1 $n  N2 $n2"
                foreach name {slow_cold slow_hot typ fast_hot} {
                    puts [stageRow [predict $name n1 $n n2 $n2]]
                }
            }
        }
        map {
            set outDir $repoDir/build/calc
            file mkdir $outDir
            set clips {1.0 0.5 0.3333 0.25}
            foreach {name corner vdd vpa} $points {
                set path $outDir/h2_map_$name.dat
                set channel [open $path w]
                puts $channel "# kerpa I2/I1 map, quasi-static, point=$name N1=[dict get $design n1] N2=[dict get $design n2] Vg=[dict get $design vgNom]*VDD/1.2 columns: vgq\[V\] clip h2\[dB\] pload\[dBm\] drain_eff\[%\] density\[uA/um\]"
                set lastVgq ""
                foreach row [map $name [range 0.30 0.70 0.02] $clips] {
                    if {$lastVgq ne "" && [lindex $row 0] ne $lastVgq} { puts $channel "" }
                    set lastVgq [lindex $row 0]
                    puts $channel [format "%5.3f %6.4f %7.2f %6.2f %5.1f %9.4f" {*}$row]
                }
                close $channel
                puts "calculator: wrote $path"
            }
        }
        grid {
            set outDir $repoDir/build/calc
            file mkdir $outDir
            set path $outDir/grid.txt
            set channel [open $path w]
            puts $channel "# kerpa sizing grid, written by tclsh sizing/calculator.tcl grid: N1 N2 VX0/V Ropt/ohm J/(uA/um) verdict"
            set records [sizingGrid {160 200 240 280 320} {96 128 160 192 240} {5e-6 8e-6 10e-6} {0.55 0.60 0.68} \
                {70 85 100} $channel]
            close $channel
            puts "calculator: wrote $path ([llength $records] sizes run, the others refused for VCAS)"

            # sizes that pass, else the five with the most power at slow_hot
            set passed [lsearch -all -inline -index 2 $records pass]
            puts "[llength $passed] sizes meet every target"
            if {[llength $passed] == 0} {
                set ranked [lsort -real -decreasing -index 0 [lmap record $records {
                    list [dict get [lindex $record 3 0] pload] $record
                }]]
                set shown [lmap entry [lrange $ranked 0 4] { lindex $entry 1 }]
                puts "the five with the most power at slow_hot, at every supply point:"
            } else {
                set shown $passed
            }
            foreach record $shown {
                lassign $record settings ropt verdict
                puts "\n[sizeLine $settings $ropt]  first miss: $verdict"
                puts [stageHeader]
                foreach {name corner vdd vpa} $points { puts [stageRow [predict $name {*}$settings]] }
            }
        }
        default {
            puts stderr "usage: tclsh sizing/calculator.tcl design|widths|grid|map ?-name value ...?"
            exit 1
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    kerpa::calc::main $argv
}
