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

    # Frozen design
    variable design {
        n1       160
        n2       96
        density  5.0e-6
        vgNom    0.41
        clip     0.3333
        vxRest   0.68
        cdev     0.35e-12
        pin      1.0e-3
        pdriver  2.5e-3
        pbias    0.4e-3
    }

    variable samples 48
}

# ---------------------------------------------------------------
# Tables
# ---------------------------------------------------------------

proc kerpa::calc::readTable {path} {
    if {![file readable $path]} {
        error "kerpa::calc: table $path is missing (run tcl/characterize.tcl)"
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

# Edge time of the clipped drive, rail to rail, at f0
proc kerpa::calc::edgeTime {clip {f0 2.44e9}} {
    return [expr {2.0 * asin(min($clip, 1.0)) / (2.0 * acos(-1) * $f0)}]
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

proc kerpa::calc::network {{cdev ""}} {
    variable design
    if {$cdev eq ""} { set cdev [dict get $design cdev] }
    set values [readNetwork]
    set fundamental [networkAt $values $cdev [dict get $values f0]]
    set second      [networkAt $values $cdev [expr {2 * [dict get $values f0]}]]
    return [dict create ropt [lindex [dict get $fundamental z] 0] xopt [lindex [dict get $fundamental z] 1] \
        efficiency [dict get $fundamental efficiency] rld [dict get $fundamental rld] \
        rejection [expr {20 * log10([dict get $fundamental transfer] / [dict get $second transfer])}]]
}

# ---------------------------------------------------------------
# Operating point with the knee
# ---------------------------------------------------------------

# The load line needs I1, and I1 needs the load line. The fundamental a that
# sets the swing is found by regula falsi on a - I1(a), which falls in a.
# The model is quasi-static and leaves out the charge on node X, so under
# near-square drive its I2/I1 is optimistic by 3 to 13 dB (doc/calc_check.rst).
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

# One supply point of the design, bias from the replica density
proc kerpa::calc::evaluatePoint {name args} {
    variable points
    variable design
    set settings [dict merge $design $args]
    foreach {pointName corner vdd vpa} $points {
        if {$pointName ne $name} continue
        set vgq [vgqForDensity $corner [dict get $settings density] [dict get $settings vxRest]]
        set vg  [expr {[dict get $settings vgNom] * $vdd / 1.2}]
        set result [evaluate $corner $vdd $vpa [dict get $settings n1] [dict get $settings n2] $vgq $vg [dict get $settings clip]]
        return [dict replace $result point $name density [dict get $settings density]]
    }
    error "kerpa::calc: unknown supply point '$name'"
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
# Reports
# ---------------------------------------------------------------

proc kerpa::calc::dbm {watts} { expr {$watts > 0 ? 10 * log10($watts / 1e-3) : -99.0} }

proc kerpa::calc::formatRow {result} {
    dict with result {}
    format "%-10s %5.2f %5.2f %5.3f %5.3f %5.3f %7.2f %6.2f %6.1f %6.2f %6.1f %6.1f %6.1f %6.1f %5.2f %5.2f %5.2f" \
        [expr {[dict exists $result point] ? $point : $corner}] $vdd $vpa $vgq $vg $vcas \
        [expr {$i0 * 1e3}] [expr {$i1 * 1e3}] $conduction [dbm $pdrain] [dbm $pload] \
        [expr {100 * $drainEff}] [expr {100 * $pae}] $h2 $vdmin $vxmax $vdshv
}

proc kerpa::calc::header {} {
    format "%-10s %5s %5s %5s %5s %5s %7s %6s %6s %6s %6s %6s %6s %6s %5s %5s %5s" \
        point VDD VPA VGQ Vg VCAS I0/mA I1/mA cond/° Pd/dBm PL/dBm ηd/% PAE/% I2/I1 vdmin vxmax vdshv
}

proc kerpa::calc::designReport {args} {
    variable points
    variable design
    set settings [dict merge $design $args]
    set net [network [dict get $settings cdev]]
    set lines {}
    lappend lines [format "N1 %d  N2 %d  density %.3g A/um  Vg %.2f V at VDD 1.2 V  clip %.3f (edge %.0f ps)" \
        [dict get $settings n1] [dict get $settings n2] [dict get $settings density] [dict get $settings vgNom] \
        [dict get $settings clip] [expr {1e12 * [edgeTime [dict get $settings clip]]}]]
    lappend lines [format "network: Ropt %.1f ohm  X %.1f ohm  efficiency %.3f  rLD %.2f ohm  2f0 rejection %.1f dB" \
        [dict get $net ropt] [dict get $net xopt] [dict get $net efficiency] [dict get $net rld] [dict get $net rejection]]
    lappend lines [header]
    set results {}
    foreach {name corner vdd vpa} $points {
        set result [evaluatePoint $name {*}$args]
        lappend results $result
        lappend lines [formatRow $result]
    }
    return [list [join $lines \n] $results]
}

# I2/I1 map, VGQ against clip, at one supply point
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
            puts [header]
            foreach n [range 32 256 32] {
                set n2 [expr {max(1, int(round($n * $ratio)))}]
                puts "N1 $n  N2 $n2"
                foreach name {slow_cold slow_hot typ fast_hot} {
                    puts [formatRow [evaluatePoint $name n1 $n n2 $n2]]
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
                puts $channel "# kerpa I2/I1 map point=$name N1=[dict get $design n1] N2=[dict get $design n2] Vg=[dict get $design vgNom]*VDD/1.2 columns: vgq\[V\] clip h2\[dB\] pload\[dBm\] drain_eff\[%\] density\[uA/um\]"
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
        default {
            puts stderr "usage: tclsh tcl/calculator.tcl design|widths|map ?-name value ...?"
            exit 1
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    kerpa::calc::main $argv
}
