# ---------------------------------------------------------------
# stage_deck.tcl -- driver, stack and network decks in ngspice
# ---------------------------------------------------------------

package require Tcl 8.6
package provide kerpa::deck 1.0

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl measure.tcl]

namespace eval kerpa::deck {
    variable repoDir [file dirname [file dirname [file normalize [info script]]]]
    variable f0       2.44e9
    variable estimate 8e-9
    variable settle   9.9e-9
    variable periods  10

    # Source resistance of the replica and its release switch on VCAS. Ccas
    # inside the stack carries the RF, so this value hardly matters at f0.
    variable casFeed 1e3
}

# ---------------------------------------------------------------
# Corners from the limits file
# ---------------------------------------------------------------

proc kerpa::deck::readCorners {path} {
    if {![file readable $path]} { error "kerpa::deck: limits file $path is missing" }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set corners {}
    set current {}
    set inCorner 0
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[string match {\[*} $line]} {
            if {$inCorner} { lappend corners $current }
            set inCorner [expr {$line eq {[[corner]]}}]
            set current {res typ cap typ hbt typ}
            continue
        }
        if {!$inCorner} continue
        if {[regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            if {$key eq "params" && [regexp {vpa\s*=\s*([0-9.]+)} $value -> vpa]} {
                dict set current vpa $vpa
            } else {
                dict set current $key [string trim $value]
            }
        }
    }
    if {$inCorner} { lappend corners $current }
    return $corners
}

proc kerpa::deck::corner {name} {
    variable repoDir
    foreach corner [readCorners $repoDir/signoff/kerpa.limits.toml] {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    error "kerpa::deck: unknown corner '$name'"
}

proc kerpa::deck::modelLines {corner} {
    if {![info exists ::env(PDK_ROOT)]} { error "kerpa::deck: PDK_ROOT is not set" }
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    return [list \
        ".lib $models/cornerMOSlv.lib mos_[dict get $corner process]" \
        ".lib $models/cornerMOShv.lib mos_[dict get $corner process]" \
        ".lib $models/cornerRES.lib res_[dict get $corner res]" \
        ".lib $models/cornerCAP.lib cap_[dict get $corner cap]" \
        ".lib $models/cornerDIO.lib dio_tt" \
        ".temp [dict get $corner temp]"]
}

# ---------------------------------------------------------------
# Output stage with its own finger counts
# ---------------------------------------------------------------

# Junction geometry of an even finger count, as the kit computes it (z1 0.34 um,
# z2 0.38 um). It is written out because the kit drops its ng correction once
# as is set.
proc kerpa::deck::junctions {fingers widthUm} {
    set z1 0.34
    set z2 0.38
    set inner [expr {max($fingers - 2, 0) / 2.0}]
    set as [expr {$widthUm * (2 * $z1 + $inner * $z2)}]
    set ad [expr {$widthUm * $z2 / 2 * $fingers}]
    set ps [expr {2 * ($widthUm * (2 + $inner) + 2 * $z1 + $inner * $z2)}]
    set pd [expr {($widthUm + $z2) * $fingers}]
    return [format "as=%.4gp ad=%.4gp ps=%.4gu pd=%.4gu" $as $ad $ps $pd]
}

# The netlisted kerpa_pa with M1 and M2 set to n1 and n2 fingers. Everything
# else (Rg, Ccas, wire loads) stays as drawn. The stage is sized at code 3, so
# the cascode segments become one M2 on one gate net VCAS, with every Ccas
# share on it.
proc kerpa::deck::stack {n1 n2 {path ""}} {
    variable repoDir
    if {$path eq ""} { set path $repoDir/build/xschem/kerpa_pa.spice }
    if {![file readable $path]} { error "kerpa::deck: $path is missing (run make netlists)" }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    if {![regsub {(?n)^(\.subckt kerpa_pa \S+ \S+) VCAS0 VCAS1 VCAS2 VCAS3 } $text {\1 VCAS } text]} {
        error "kerpa::deck: no .subckt kerpa_pa with the ports VCAS0 to VCAS3 in $path"
    }
    if {[regsub -all {(?n)^XM2S[1-9] .*\n} $text {} text] != 3 || ![regsub {(?n)^XM2S0 } $text {XM2 } text]} {
        error "kerpa::deck: no cascode segments XM2S0 to XM2S3 in $path"
    }
    regsub -all {\mVCAS[0-3]\M} $text VCAS text

    foreach {device fingers width} [list M1 $n1 2.0 M2 $n2 4.0] {
        set pattern "(?n)^(X$device \\S+ \\S+ \\S+ \\S+ \\S+) w=\\S+ (l=\\S+) ng=\\S+ m=1 as=\\S+ ad=\\S+ ps=\\S+ pd=\\S+\\s*$"
        set line "\\1 w=[expr {$width * $fingers}]u \\2 ng=$fingers m=1 [junctions $fingers $width]"
        if {![regsub $pattern $text $line text]} {
            error "kerpa::deck: no X$device line of the expected form in $path"
        }
    }
    return $text
}

# bench/inc/network.inc with its element values replaced, so that the topology
# and the loss model stay those of the bench
proc kerpa::deck::networkInclude {path values {source ""}} {
    variable repoDir
    if {$source eq ""} { set source $repoDir/bench/inc/network.inc }
    if {![file readable $source]} { error "kerpa::deck: $source is missing" }
    set channel [open $source r]
    set text [read $channel]
    close $channel
    foreach name {ld cm lm cb} {
        set pattern "(?n)^(\\.param\\s+$name\\s*=\\s*)\\S+\\s*$"
        if {![regsub $pattern $text "\\1[format %.6g [dict get $values $name]]" text]} {
            error "kerpa::deck: no .param $name in $source"
        }
    }
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# ---------------------------------------------------------------
# Stage deck
# ---------------------------------------------------------------

# settings: corner (dict), vdd, vpa, n1, n2, vgq, vcas and optionally network
# (an include in place of bench/inc/network.inc), stack (netlist text in place
# of kerpa_pa with n1 and n2 fingers) and gate (harmonics {k re im} that an
# ideal source puts on VG in place of the driver)
proc kerpa::deck::write {path title settings} {
    variable repoDir
    variable f0
    variable estimate
    variable settle
    variable periods
    variable casFeed
    set network $repoDir/bench/inc/network.inc
    set stack ""
    set gate ""
    dict with settings {}
    if {$stack eq ""} { set stack [stack $n1 $n2] }
    set stop [expr {$settle + $periods / $f0 + 0.1e-9}]

    set deck [list "* $title"]
    lappend deck {*}[modelLines $corner]
    lappend deck ".option method=gear reltol=1e-4 rshunt=1e12" ""
    if {$gate eq ""} { lappend deck ".include $repoDir/build/xschem/kerpa_driver.spice" }
    lappend deck [string trimright $stack]
    lappend deck ".include $repoDir/bench/inc/sources.inc"
    lappend deck ".include $network" ""

    lappend deck "* The bias is held by ideal sources, so the stage sees exactly the bias"
    lappend deck "* that the calculator assumes. Cc is preset to the driver's driven mean."
    lappend deck ".param vout0=[format %.4f [expr {$vdd / 2}]]"
    if {$gate eq ""} {
        lappend deck ".ic v(xdriver.out)={vout0} v(vg)=[format %.4f $vgq] v(vcas)=[format %.4f $vcas]"
    } else {
        lappend deck ".ic v(vcas)=[format %.4f $vcas]"
    }
    lappend deck "vdd   VDD   0 $vdd"
    lappend deck "vpa   VPA   0 $vpa"
    lappend deck "vbf   VBF   0 [format %.4f $vgq]"
    lappend deck "vcasr VCASR 0 [format %.4f $vcas]"
    lappend deck "rcas  VCASR VCAS $casFeed"
    lappend deck "ibd   IBD   0 20u"
    lappend deck "xrf     RFIN 0 kerpa_rf_source pin_dbm=0 freq=$f0"
    if {$gate eq ""} {
        lappend deck "xdriver RFIN VG IBD VDD VDD 0 kerpa_driver"
    } else {
        set terms [lmap harmonic $gate {
            lassign $harmonic k re im
            format "%.6g*cos(%d*2*pi*%g*time) - %.6g*sin(%d*2*pi*%g*time)" $re $k $f0 $im $k $f0
        }]
        lappend deck "bvg     VG 0 V = [format %.4f $vgq] + [join $terms { + }]"
    }
    lappend deck "xpa     VG VBF VCAS RFPA 0 kerpa_pa"
    lappend deck "vid     RFOUT RFPA 0"
    lappend deck "xnet    VPA RFOUT LOAD 0 kerpa_network"
    lappend deck "rload   LOAD 0 50" ""

    lappend deck ".control" "set num_threads=1"
    if {$gate eq ""} {
        lappend deck "save v(xdriver.out)"
        lappend deck "tran 2p $estimate 0 2p"
        lappend deck "meas tran vout_mean avg v(xdriver.out) from=[expr {$estimate - 5 / $f0}] to=$estimate"
        lappend deck "alterparam vout0 = \$&vout_mean"
        lappend deck "reset"
    }
    set vectors "v(load) v(rfout) v(rfin) v(vg) v(xpa.x) i(vid) i(vdd) i(vpa) i(v.xrf.vsig)"
    lappend deck "save $vectors"
    lappend deck "tran 1p $stop 0 1p"
    lappend deck "set wr_singlescale" "set wr_vecnames" "option numdgt=9"
    lappend deck "wrdata [file rootname [file tail $path]].txt $vectors"
    lappend deck "quit" ".endc" ".end"

    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

# Runs a deck in its own folder, which must hold the kit's .spiceinit
proc kerpa::deck::run {path} {
    set folder [file dirname $path]
    set log [file rootname $path].log
    set waves [file rootname $path].txt
    file delete $waves
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b $path > $log 2>@1}]
    cd $previous
    if {$status || ![file exists $waves]} {
        error "kerpa::deck: ngspice failed on $path (see $log)"
    }
    return $waves
}

# ---------------------------------------------------------------
# Figures from the waveforms
# ---------------------------------------------------------------

# Complex harmonic k of a waveform, for v = re cos(k w t) - im sin(k w t)
proc kerpa::deck::phasor {times values k} {
    variable f0
    variable settle
    variable periods
    lassign [kerpa::measure::harmonic $times $values $f0 $settle $periods $k] amplitude phase
    return [list [expr {$amplitude * cos($phase)}] [expr {$amplitude * sin($phase)}]]
}

proc kerpa::deck::figures {wavesPath vdd vpa} {
    variable f0
    variable settle
    variable periods
    set waves [kerpa::measure::read_waves $wavesPath]
    set times [kerpa::measure::column $waves time]
    set stop [expr {$settle + $periods / $f0}]

    set load [kerpa::measure::column $waves v(load)]
    lassign [kerpa::measure::harmonic $times $load $f0 $settle $periods 1] load1
    lassign [kerpa::measure::harmonic $times $load $f0 $settle $periods 2] load2
    set pload [kerpa::measure::sine_power $load1 50.0]

    set drain [kerpa::measure::column $waves i(vid)]
    set i0 [kerpa::measure::mean $times $drain $settle $stop]
    set currents {}
    foreach k {1 2 3} { lappend currents [phasor $times $drain $k] }

    set gate [kerpa::measure::column $waves v(vg)]
    set drive {}
    foreach k {1 2 3 4 5} { lappend drive [phasor $times $gate $k] }

    set pvpa [expr {-$vpa * [kerpa::measure::mean $times [kerpa::measure::column $waves i(vpa)] $settle $stop]}]
    set pvdd [expr {-$vdd * [kerpa::measure::mean $times [kerpa::measure::column $waves i(vdd)] $settle $stop]}]
    set product {}
    foreach v [kerpa::measure::column $waves v(rfin)] i [kerpa::measure::column $waves i(v.xrf.vsig)] {
        lappend product [expr {-$v * $i}]
    }
    set pin [kerpa::measure::mean $times $product $settle $stop]

    set x [kerpa::measure::column $waves v(xpa.x)]
    set rfout [kerpa::measure::column $waves v(rfout)]
    set vdsHv {}
    foreach d $rfout s $x { lappend vdsHv [expr {$d - $s}] }

    return [dict create pload $pload h2 [kerpa::measure::ratio_db $load2 $load1] \
        i0 $i0 currents $currents drive $drive vgMean [kerpa::measure::mean $times $gate $settle $stop] \
        pvpa $pvpa pvdd $pvdd pin $pin \
        vxmax [kerpa::measure::maximum $times $x $settle $stop] \
        vdsHvMax [kerpa::measure::maximum $times $vdsHv $settle $stop]]
}
