#!/usr/bin/env tclsh
# ---------------------------------------------------------------
# characterize.tcl -- unit-finger current tables at every corner
# ---------------------------------------------------------------
#
# Usage: tclsh tcl/characterize.tcl ?corner ...? ?-out folder?

set scriptDir [file dirname [file normalize [info script]]]
set repoDir   [file dirname $scriptDir]

# ---------------------------------------------------------------
# Unit fingers and sweep grids
# ---------------------------------------------------------------

# The hv gate range runs past VDD because VCAS lives on the VPA rail. The hv
# finger is swept with its bulk 0.5 V below the source, as M2 sits on X.
set devices {
    lv {model sg13_lv_nmos w 2.0 l 0.13 vsb 0.0 vgsStop 1.32 vgsStep 0.02 vdsStop 2.0 vdsStep 0.025}
    hv {model sg13_hv_nmos w 4.0 l 0.45 vsb 0.5 vgsStop 2.00 vgsStep 0.02 vdsStop 3.6 vdsStep 0.05}
}

# ---------------------------------------------------------------
# Corner list from the limits file
# ---------------------------------------------------------------

proc readCorners {path} {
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

# ---------------------------------------------------------------
# Deck for one corner
# ---------------------------------------------------------------

proc junction {widthUm} {
    set area  [format %.4g [expr {$widthUm * 0.34}]]
    set perim [format %.4g [expr {2.0 * ($widthUm + 0.34)}]]
    return "as=${area}p ad=${area}p ps=${perim}u pd=${perim}u"
}

proc writeDeck {path corner devices pdkRoot outDir} {
    set models $pdkRoot/ihp-sg13g2/libs.tech/ngspice/models
    set name [dict get $corner name]

    set deck {}
    lappend deck "* kerpa unit-finger characterization, corner $name"
    lappend deck ".lib $models/cornerMOSlv.lib mos_[dict get $corner process]"
    lappend deck ".lib $models/cornerMOShv.lib mos_[dict get $corner process]"
    lappend deck ".lib $models/cornerRES.lib res_[dict get $corner res]"
    lappend deck ".lib $models/cornerCAP.lib cap_[dict get $corner cap]"
    lappend deck ".lib $models/cornerHBT.lib hbt_[dict get $corner hbt]"
    lappend deck ".lib $models/cornerDIO.lib dio_tt"
    lappend deck ".temp [dict get $corner temp]"
    lappend deck ""

    set control {}
    foreach {key device} $devices {
        dict with device {
            lappend deck "Vd_$key d_$key 0 0"
            lappend deck "Vg_$key g_$key 0 0"
            lappend deck "Vb_$key b_$key 0 -$vsb"
            lappend deck "XM_$key d_$key g_$key 0 b_$key $model w=${w}u l=${l}u ng=1 m=1 [junction $w]"
            lappend control "dc Vg_$key 0 $vgsStop $vgsStep Vd_$key 0 $vdsStop $vdsStep"
            lappend control "let id_$key = -i(Vd_$key)"
            lappend control "wrdata $outDir/raw_${name}_$key.dat v(d_$key) id_$key"
        }
    }

    lappend deck "" ".control" "set num_threads=1" {*}$control "quit" ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

# ---------------------------------------------------------------
# Raw sweep to table
# ---------------------------------------------------------------

proc writeTable {rawPath tablePath cornerName key device} {
    set channel [open $rawPath r]
    set rows {}
    while {[gets $channel line] >= 0} {
        if {[llength $line] < 4} continue
        lassign $line vgs vds - id
        lappend rows [list $vgs $vds $id]
    }
    close $channel

    set w [dict get $device w]
    set l [dict get $device l]
    set ratio [expr {$w / $l}]
    set vgsCount [expr {int(round([dict get $device vgsStop] / [dict get $device vgsStep])) + 1}]
    set vdsCount [expr {int(round([dict get $device vdsStop] / [dict get $device vdsStep])) + 1}]
    if {[llength $rows] != $vgsCount * $vdsCount} {
        error "characterize: $rawPath holds [llength $rows] points, expected [expr {$vgsCount * $vdsCount}]"
    }

    # ngspice steps VGS fastest; the table is written VDS-major as well
    set out [open $tablePath w]
    puts $out "# kerpa table corner=$cornerName device=[dict get $device model] w=${w}u l=${l}u wl=[format %.6g $ratio] vsb=[dict get $device vsb] columns: vgs\[V\] vds\[V\] id_wl\[A\] gm_id\[1/V\]"
    for {set j 0} {$j < $vdsCount} {incr j} {
        for {set i 0} {$i < $vgsCount} {incr i} {
            lassign [lindex $rows [expr {$j * $vgsCount + $i}]] vgs vds id
            set below [lindex $rows [expr {$j * $vgsCount + max($i - 1, 0)}] 2]
            set above [lindex $rows [expr {$j * $vgsCount + min($i + 1, $vgsCount - 1)}] 2]
            set span  [expr {([lindex $rows [expr {$j * $vgsCount + min($i + 1, $vgsCount - 1)}] 0] \
                            - [lindex $rows [expr {$j * $vgsCount + max($i - 1, 0)}] 0])}]
            set gmId [expr {$id > 1e-15 ? ($above - $below) / $span / $id : 0.0}]
            puts $out [format "%6.3f %6.3f % .6e % .5e" $vgs $vds [expr {$id / $ratio}] $gmId]
        }
    }
    close $out
}

# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------

proc main {argv} {
    global devices repoDir

    set outDir $repoDir/build/tables
    set wanted {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        if {$word eq "-out"} {
            set outDir [file normalize [lindex $argv [incr index]]]
        } else {
            lappend wanted $word
        }
    }

    if {![info exists ::env(PDK_ROOT)]} { error "characterize: PDK_ROOT is not set" }
    set pdkRoot $::env(PDK_ROOT)
    file mkdir $outDir

    # ngspice reads .spiceinit from its working folder
    set osdi $pdkRoot/ihp-sg13g2/libs.tech/ngspice/osdi
    set channel [open $outDir/.spiceinit w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} { puts $channel "osdi $osdi/$model.osdi" }
    close $channel

    set corners [readCorners $repoDir/signoff/kerpa.limits.toml]
    set names [lmap corner $corners { dict get $corner name }]
    if {$wanted eq ""} { set wanted $names }

    foreach name $wanted {
        set position [lsearch -exact $names $name]
        if {$position < 0} { error "characterize: unknown corner '$name' (known: $names)" }
        set corner [lindex $corners $position]

        set deckPath $outDir/characterize_$name.sp
        writeDeck $deckPath $corner $devices $pdkRoot $outDir
        set previous [pwd]
        cd $outDir
        if {[catch {exec ngspice -b $deckPath > $outDir/characterize_$name.log 2>@1} message]} {
            cd $previous
            error "characterize: ngspice failed at $name, see $outDir/characterize_$name.log"
        }
        cd $previous

        foreach {key device} $devices {
            set raw $outDir/raw_${name}_$key.dat
            writeTable $raw $outDir/${name}_$key.tbl $name $key $device
            file delete $raw
            puts "characterize: wrote $outDir/${name}_$key.tbl"
        }
    }
}

main $argv
