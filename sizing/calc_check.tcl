#!/usr/bin/env tclsh
# ---------------------------------------------------------------
# calc_check.tcl -- calculator predictions at the load against ngspice
# ---------------------------------------------------------------
#
# Usage: tclsh sizing/calc_check.tcl ?-dir folder?

set scriptDir [file dirname [file normalize [info script]]]
source [file join $scriptDir calculator.tcl]
source [file join $scriptDir stage_deck.tcl]

namespace eval kerpa::check {
    # Sample: supply point, N1, N2, bias density (A/um), X at rest (V), load
    # line of a retuned network (ohm, or - for bench/inc/network.inc as is)
    variable sample {
        typ        220 160 7.5e-6 0.67  -
        slow_cold  220 160 7.5e-6 0.67  -
        slow_hot   220 160 7.5e-6 0.67  -
        fast_hot   220 160 7.5e-6 0.67  -
        xing_hi_lo 220 160 7.5e-6 0.67  -
        xing_lo_hi 220 160 7.5e-6 0.67  -
        typ        160  96 5.0e-6 0.68  -
        typ        160  96 1.0e-6 0.65  -
        typ        160  96 10.0e-6 0.68 -
        typ        160  48 2.0e-6 0.95  -
        typ        160 160 5.0e-6 0.55  -
        slow_hot   240 144 5.0e-6 0.68  -
        slow_cold  320 192 5.0e-6 0.68  -
        fast_hot    80  48 5.0e-6 0.68  -
        slow_hot   320 240 3.0e-6 0.80  -
        xing_lo_hi 240  96 8.0e-6 0.60  -
        slow_hot   280 192 10.0e-6 0.60 100
        fast_hot   280 192 10.0e-6 0.60 100
        typ        200 128 8.0e-6 0.60  70
    }

    # Targets of the check over the whole sample
    variable limits {pout 1.0 i2 3.0}
}

# ---------------------------------------------------------------
# Variants of the built design at typ
# ---------------------------------------------------------------

# The same deck with one part changed at a time, to show what sets the
# simulated I2/I1. Returns the rows as printed.
proc kerpa::check::variants {folder} {
    set design $kerpa::calc::design
    set n1 [dict get $design n1]
    set n2 [dict get $design n2]
    lassign [kerpa::calc::supplyPoint typ] corner vdd vpa
    set predicted [kerpa::calc::predict typ]
    set vgq [dict get $predicted vgq]
    set base [dict create corner [kerpa::deck::corner $corner] vdd $vdd vpa $vpa n1 $n1 n2 $n2 \
        vgq $vgq vcas [dict get $predicted vcas]]
    set stack [kerpa::deck::stack $n1 $n2]
    set gate [dict get [kerpa::calc::driver typ $n1 $vgq] gate]

    # M2 as n2 one-finger devices: the kit's fixed gate resistance and its
    # bulk resistance, both given once an instance, fall away
    lassign [regexp -inline {as=(\S+)p ad=(\S+)p ps=(\S+)u pd=(\S+)u} [kerpa::deck::junctions $n2 4.0]] - as ad ps pd
    set single [format "XM2 RFOUT %%s X VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=%d as=%.4gp ad=%.4gp ps=%.4gu pd=%.4gu" \
        $n2 [expr {$as / $n2}] [expr {$ad / $n2}] [expr {$ps / $n2}] [expr {$pd / $n2}]]
    set resistance [expr {[kerpa::calc::gateResistance $corner hv $n2] - [kerpa::calc::gateResistance $corner hv 1] / $n2}]
    set separate [regsub {(?n)^XM2 .*$} $stack [format $single VCAS]]
    set resistor [regsub {(?n)^XM2 .*$} $stack "[format $single VCASI]\nRGX VCAS VCASI [format %.4g $resistance]"]
    set charged [regsub {(?n)^(XM1 .*)$} $stack "\\1\nCXP X VSS 0.3p"]

    # ideal clipped sine of the earlier check: 0.41 V clipped at a third of its
    # amplitude, rail to rail in 44 ps
    set clipped {}
    for {set k 1} {$k <= 15} {incr k 2} {
        set sum 0.0
        for {set m 0} {$m < 720} {incr m} {
            set theta [expr {2 * acos(-1) * $m / 720}]
            set sum [expr {$sum + max(-1.0, min(1.0, 3 * cos($theta))) * cos($k * $theta)}]
        }
        lappend clipped [list $k [expr {0.41 * 2 * $sum / 720}] 0.0]
    }

    set cases [list \
        "as built"                                 {} \
        "0.3 pF more on X"                         [list stack $charged] \
        "M2 as $n2 one-finger devices"             [list stack $separate] \
        "as above, [format %.1f $resistance] ohm put back in its gate" [list stack $resistor] \
        "VG forced: driver's 5 harmonics"          [list gate $gate] \
        "VG forced: fundamental only"              [list gate [lrange $gate 0 0]] \
        "VG forced: clipped sine, 44 ps edges"     [list gate $clipped] \
        "as above, M2 as $n2 one-finger devices"   [list gate $clipped stack $separate]]
    set rows {}
    set index 0
    foreach {label change} $cases {
        incr index
        set deck $folder/variant_$index.sp
        kerpa::deck::write $deck "kerpa stage variant $index: $label" [dict merge $base $change]
        set simulated [kerpa::deck::figures [kerpa::deck::run $deck] $vdd $vpa]
        lassign [dict get $simulated currents] first second
        set row [format "%-44s %7.2f %7.1f %7.1f %7.2f |" $label [kerpa::calc::dbm [dict get $simulated pload]] \
            [expr {20 * log10([kerpa::calc::cabs $second] / [kerpa::calc::cabs $first])}] [dict get $simulated h2] \
            [expr {1e3 * [dict get $simulated i0]}]]

        # the calculator takes the same stack with any gate waveform
        if {![dict exists $change stack]} {
            set result [kerpa::calc::predict typ {*}$change]
            append row [format " %7.2f %7.1f %7.1f %7.2f" [kerpa::calc::dbm [dict get $result pload]] \
                [dict get $result i2i1] [dict get $result h2] [expr {1e3 * [dict get $result i0]}]]
        }
        lappend rows $row
    }
    return $rows
}

# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------

proc kerpa::check::main {argv} {
    variable sample
    variable limits
    set folder [file normalize [expr {[lindex $argv 0] eq "-dir" ? [lindex $argv 1] : "$kerpa::calc::repoDir/build/calc_check"}]]
    file mkdir $folder
    if {![file exists $kerpa::calc::tablesDir/.spiceinit]} { error "calc_check: no tables in $kerpa::calc::tablesDir (run make tables)" }
    file copy -force $kerpa::calc::tablesDir/.spiceinit $folder/.spiceinit
    set started [clock milliseconds]

    set line [format "%-10s %3s %3s %4s %4s %4s | %6s %5s %6s %6s | %6s %5s %6s %6s | %5s %5s %5s %5s" \
        point N1 N2 J VX0 Ropt PL/dBm PAE/% I2/I1 H2/dBc PL/dBm PAE/% I2/I1 H2/dBc ΔPL ΔPAE ΔI2 ΔH2]
    puts [format "%-35s | %-28s | %-28s | %s" "" "predicted" "simulated" "predicted less simulated"]
    puts $line
    puts [string repeat - [string length $line]]

    set worst {pout 0.0 pae 0.0 i2 0.0 h2 0.0}
    set index 0
    foreach {name n1 n2 density vxRest ropt} $sample {
        incr index
        lassign [kerpa::calc::supplyPoint $name] corner vdd vpa
        set settings [list n1 $n1 n2 $n2 density $density vxRest $vxRest]
        set include $kerpa::calc::repoDir/bench/inc/network.inc
        if {$ropt ne "-"} {
            set network [kerpa::calc::chooseNetwork $ropt [kerpa::calc::stackCapacitance $n1 $n2 $vxRest]]
            lappend settings network $network
            set include $folder/network_$index.inc
            kerpa::deck::networkInclude $include $network
        }

        set predicted [kerpa::calc::predict $name {*}$settings]
        set deck $folder/check_$index.sp
        kerpa::deck::write $deck "kerpa calculator check $index, $name" \
            [dict create corner [kerpa::deck::corner $corner] vdd $vdd vpa $vpa n1 $n1 n2 $n2 \
                vgq [dict get $predicted vgq] vcas [dict get $predicted vcas] network $include]
        set simulated [kerpa::deck::figures [kerpa::deck::run $deck] $vdd $vpa]

        set pPred [kerpa::calc::dbm [dict get $predicted pload]]
        set pSim  [kerpa::calc::dbm [dict get $simulated pload]]
        set aPred [expr {100 * [dict get $predicted paeStage]}]
        set aSim  [expr {100 * ([dict get $simulated pload] - [dict get $simulated pin]) \
            / ([dict get $simulated pvpa] + [dict get $simulated pvdd])}]
        set iPred [dict get $predicted i2i1]
        lassign [dict get $simulated currents] first second
        set iSim  [expr {20 * log10([kerpa::calc::cabs $second] / [kerpa::calc::cabs $first])}]
        set hPred [dict get $predicted h2]
        set hSim  [dict get $simulated h2]
        set errors [dict create pout [expr {$pPred - $pSim}] pae [expr {$aPred - $aSim}] \
            i2 [expr {$iPred - $iSim}] h2 [expr {$hPred - $hSim}]]
        dict for {key value} $errors {
            if {abs($value) > [dict get $worst $key]} { dict set worst $key [expr {abs($value)}] }
        }
        puts [format "%-10s %3d %3d %4.1f %4.2f %4s | %6.2f %5.1f %6.1f %6.1f | %6.2f %5.1f %6.1f %6.1f | %5.2f %5.1f %5.1f %5.1f%s" \
            $name $n1 $n2 [expr {$density * 1e6}] $vxRest $ropt $pPred $aPred $iPred $hPred $pSim $aSim $iSim $hSim \
            {*}[dict values $errors] [expr {[dict get $predicted converged] ? "" : "  (prediction unsettled)"}]]
        flush stdout
    }

    puts ""
    puts "Variants of the built design at typ:"
    puts [format "%-44s %-32s | %s" "" "simulated" "predicted"]
    set line [format "%-44s %7s %7s %7s %7s | %7s %7s %7s %7s" variant PL/dBm I2/I1 H2/dBc I0/mA PL/dBm I2/I1 H2/dBc I0/mA]
    puts $line
    puts [string repeat - [string length $line]]
    foreach row [variants $folder] { puts $row }

    puts ""
    puts [format "pout_error_db = %.2f" [dict get $worst pout]]
    puts [format "pae_error_pct = %.1f" [dict get $worst pae]]
    puts [format "i2_error_db = %.1f" [dict get $worst i2]]
    puts [format "h2_error_db = %.1f" [dict get $worst h2]]
    puts [format "wall_s = %.0f" [expr {([clock milliseconds] - $started) / 1000.0}]]

    set missed 0
    foreach {key limit} $limits {
        set verdict [expr {[dict get $worst $key] <= $limit ? "met" : "missed"}]
        if {$verdict eq "missed"} { set missed 1 }
        puts [format "target %-4s within %.1f dB: %s" $key $limit $verdict]
    }
    return $missed
}

exit [kerpa::check::main $argv]
