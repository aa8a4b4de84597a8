#!/usr/bin/env tclsh
# ---------------------------------------------------------------
# calc_check.tcl -- calculator predictions against ngspice
# ---------------------------------------------------------------
#
# Usage: tclsh tcl/calc_check.tcl ?-dir folder?

source [file join [file dirname [file normalize [info script]]] calculator.tcl]

namespace eval kerpa::check {
    variable f0 2.44e9
    variable settle 24e-9
    variable periods 10

    # Sample: supply point, N1, N2, bias density (A/um), Vg at VDD 1.2 V, clip, X at rest (V)
    variable sample {
        typ        160  96 5.0e-6 0.41 0.3333 0.68
        slow_cold  160  96 5.0e-6 0.41 0.3333 0.68
        slow_hot   160  96 5.0e-6 0.41 0.3333 0.68
        fast_hot   160  96 5.0e-6 0.41 0.3333 0.68
        xing_hi_lo 160  96 5.0e-6 0.41 0.3333 0.68
        xing_lo_hi 160  96 5.0e-6 0.41 0.3333 0.68
        typ        160  96 1.0e-6 0.50 0.3333 0.65
        typ        160  96 1.0e-6 0.50 1.0    0.65
        typ        160  96 4.0e-6 0.50 0.3333 0.65
        slow_hot   160  80 1.0e-6 0.50 0.3333 0.95
        typ        160  48 1.0e-6 0.50 0.3333 0.95
        typ        160 160 2.0e-6 0.50 0.3333 0.55
    }
}

# ---------------------------------------------------------------
# Junction geometry of a multi-finger device
# ---------------------------------------------------------------

# Same split as the kit's own default for an even finger count (z1 0.34 um, z2 0.38 um),
# given explicitly because the kit drops its ng correction once as is set.
proc kerpa::check::junctions {fingers widthUm} {
    set z1 0.34
    set z2 0.38
    set inner [expr {max($fingers - 2, 0) / 2.0}]
    set as [expr {$widthUm * (2 * $z1 + $inner * $z2)}]
    set ad [expr {$widthUm * $z2 / 2 * $fingers}]
    set ps [expr {2 * ($widthUm * (2 + $inner) + 2 * $z1 + $inner * $z2)}]
    set pd [expr {($widthUm + $z2) * $fingers}]
    return [format "as=%.4gp ad=%.4gp ps=%.4gu pd=%.4gu" $as $ad $ps $pd]
}

# ---------------------------------------------------------------
# Deck
# ---------------------------------------------------------------

proc kerpa::check::writeDeck {path corner vpa n1 n2 vgq vg clip vcas ropt} {
    variable f0
    variable settle
    variable periods
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set process [dict get {typ tt slow_cold ss slow_hot ss fast_hot ff} $corner]
    set rc      [dict get {typ typ slow_cold wcs slow_hot wcs fast_hot bcs} $corner]
    set temp    [dict get {typ 25 slow_cold -40 slow_hot 85 fast_hot 85} $corner]

    # Tank C of 20 pF keeps 2f0 below 3 ohm. Its L is retuned in the deck from an AC
    # run at the bias point, because the drain C would otherwise detune the Q of 37.
    set ctank 20e-12
    set ltank [expr {1.0 / ((2 * acos(-1) * $f0) ** 2 * ($ctank + 1e-12))}]
    set stop  [expr {$settle + $periods / $f0}]
    set from  $settle

    set deck [list "* kerpa calc check, $corner" \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerMOShv.lib mos_$process" \
        ".lib $models/cornerRES.lib res_$rc" \
        ".lib $models/cornerCAP.lib cap_$rc" \
        ".lib $models/cornerDIO.lib dio_tt" \
        ".temp $temp" \
        ".option method=gear reltol=1e-4" \
        "" \
        "Vpa  vpa 0 $vpa" \
        "Vcas vcas 0 [format %.4f $vcas]" \
        "Bg   vg 0 V = [format %.4f $vgq] + [format %.4f $vg] * max(-1, min(1, cos(2*pi*$f0*time) / $clip))" \
        "XM1  x vg 0 0 sg13_lv_nmos w=[expr {2 * $n1}]u l=0.13u ng=$n1 m=1 [junctions $n1 2.0]" \
        "XM2  dm vcas x 0 sg13_hv_nmos w=[expr {4 * $n2}]u l=0.45u ng=$n2 m=1 [junctions $n2 4.0]" \
        "Vid  rfout dm 0" \
        "Rt   rfout vpa [format %.3f $ropt]" \
        "Ct   rfout vpa $ctank" \
        "Lt   rfout vpa [format %.5g $ltank]" \
        "Iac  vpa rfout dc 0 ac 1" \
        "" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "ac lin 1 $f0 $f0" \
        "let susceptance = imag(1 / (v(rfout) - v(vpa)))" \
        "let ltune = 1 / (2*pi*$f0 * (susceptance + 1 / (2*pi*$f0*[format %.5g $ltank])))" \
        "let cdrain = (susceptance - 2*pi*$f0*$ctank + 1 / (2*pi*$f0*[format %.5g $ltank])) / (2*pi*$f0)" \
        "print cdrain ltune" \
        "alter Lt = \$&ltune" \
        "tran 1p $stop 0 1p" \
        "meas tran idc avg i(Vid) from=$from to=$stop" \
        "let pload = (v(rfout) - v(vpa)) * (v(rfout) - v(vpa)) / [format %.3f $ropt]" \
        "meas tran pout avg pload from=$from to=$stop" \
        "meas tran vxmax max v(x) from=$from to=$stop" \
        "linearize i(Vid)" \
        "fourier $f0 i(Vid)" \
        "print idc pout vxmax" \
        "quit" \
        ".endc" \
        ".end"]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

proc kerpa::check::simulate {path} {
    set folder [file dirname $path]
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b $path 2>@1} log]
    cd $previous
    set channel [open [file rootname $path].log w]
    puts $channel $log
    close $channel

    set result [dict create]
    foreach name {idc pout vxmax cdrain} {
        if {[regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value]} { dict set result $name $value }
    }
    foreach harmonic {1 2} {
        if {[regexp -line "^\\s*$harmonic\\s+\\S+\\s+(\\S+)\\s+\\S+\\s+\\S+\\s+\\S+" $log -> value]} {
            dict set result i$harmonic $value
        }
    }
    if {[dict size $result] != 6} {
        error "calc_check: no result from $path (see [file rootname $path].log)"
    }
    return $result
}

# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------

proc kerpa::check::main {argv} {
    variable sample
    set folder [file normalize [expr {[lindex $argv 0] eq "-dir" ? [lindex $argv 1] : "$kerpa::calc::repoDir/build/calc_check"}]]
    file mkdir $folder
    file copy -force $kerpa::calc::tablesDir/.spiceinit $folder/.spiceinit

    set ropt [dict get [kerpa::calc::network] ropt]
    set line [format "%-10s %4s %4s %5s %5s %5s %5s | %7s %7s %6s | %7s %7s %6s | %6s %6s %6s" \
        point N1 N2 J/uA Vg clip VX0 Pd/dBm ηd/% I2/I1 Pd/dBm ηd/% I2/I1 ΔP/dB Δη/% ΔH2/dB]
    puts [format "%-49s | %-22s | %-22s |" "" "predicted" "simulated"]
    puts $line
    puts [string repeat - [string length $line]]

    set index 0
    foreach {name n1 n2 density vgNom clip vxRest} $sample {
        incr index
        set corner [dict get {typ typ slow_cold slow_cold slow_hot slow_hot fast_hot fast_hot xing_hi_lo typ xing_lo_hi typ} $name]
        set vdd    [dict get {typ 1.20 slow_cold 1.08 slow_hot 1.08 fast_hot 1.32 xing_hi_lo 1.32 xing_lo_hi 1.08} $name]
        set vpa    [dict get {typ 1.80 slow_cold 1.62 slow_hot 1.62 fast_hot 1.98 xing_hi_lo 1.62 xing_lo_hi 1.98} $name]
        set vgq [kerpa::calc::vgqForDensity $corner $density $vxRest]
        set vg  [expr {$vgNom * $vdd / 1.2}]

        set vcas [kerpa::calc::vcasFor $corner $vgq $vpa $vxRest]
        set predicted [kerpa::calc::evaluate $corner $vdd $vpa $n1 $n2 $vgq $vg $clip ropt $ropt rld 0 efficiency 1 vcas $vcas]
        set deck $folder/check_$index.sp
        writeDeck $deck $corner $vpa $n1 $n2 $vgq $vg $clip [dict get $predicted vcas] $ropt
        set simulated [simulate $deck]

        set pPred [kerpa::calc::dbm [dict get $predicted pdrain]]
        set ePred [expr {100 * [dict get $predicted drainEff]}]
        set hPred [dict get $predicted h2]
        set pSim  [kerpa::calc::dbm [dict get $simulated pout]]
        set eSim  [expr {100 * [dict get $simulated pout] / ($vpa * [dict get $simulated idc])}]
        set hSim  [expr {20 * log10([dict get $simulated i2] / sqrt(2 * [dict get $simulated pout] / $ropt))}]
        puts [format "%-10s %4d %4d %5.2f %5.3f %5.3f %5.2f | %7.2f %7.1f %6.1f | %7.2f %7.1f %6.1f | %6.2f %6.1f %6.1f" \
            $name $n1 $n2 [expr {$density * 1e6}] $vg $clip $vxRest $pPred $ePred $hPred $pSim $eSim $hSim \
            [expr {$pPred - $pSim}] [expr {$ePred - $eSim}] [expr {$hPred - $hSim}]]
    }
}

kerpa::check::main $argv
