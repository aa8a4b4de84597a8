#!/usr/bin/env tclsh
# ---------------------------------------------------------------
# characterize.tcl -- unit-finger current and charge tables
# ---------------------------------------------------------------
#
# Usage: tclsh sizing/characterize.tcl ?corner ...? ?-out folder?

set scriptDir [file dirname [file normalize [info script]]]
set repoDir   [file dirname $scriptDir]
source [file join $scriptDir stage_deck.tcl]

# ---------------------------------------------------------------
# Unit fingers and sweep grids
# ---------------------------------------------------------------

# The hv gate range runs past VDD because VCAS lives on the VPA rail. The hv
# finger of the quasi-static table is swept with its bulk 0.5 V below the
# source, as M2 sits on X.
set devices {
    lv {model sg13_lv_nmos w 2.0 l 0.13 vsb 0.0 vgsStop 1.32 vgsStep 0.02 vdsStop 2.0 vdsStep 0.025}
    hv {model sg13_hv_nmos w 4.0 l 0.45 vsb 0.5 vgsStop 2.00 vgsStep 0.02 vdsStop 3.6 vdsStep 0.05}
}

# M2's bulk is VSS, so its source-bulk voltage is the cascode node itself and
# swings from 0.05 to 1.1 V in each period. The dynamic model interpolates
# between these steps.
set bodySteps {0.0 0.25 0.5 0.75 1.0 1.25}
foreach vsb $bodySteps {
    dict set devices [format hv_vsb%.2f $vsb] [dict replace [dict get $devices hv] vsb $vsb]
}

# Charge grids. C_TU is dQ_T/dV_U of one finger of a wide array with the
# other terminals held. It comes from the terminal admittances of a lone
# finger at 1 GHz, with two corrections: the finger's own gate resistance is
# taken out of the admittance matrix, because a wide array has almost none
# per finger (M2's fixed part is carried by the stage model), and the outer
# fringe, which the kit gives once a device, is taken off the gate rows.
set capacitances {
    lv {model sg13_lv_nmos w 2.0 l 0.13 bodies {0.0} terminals {g d} vgsStop 1.4 vgsStep 0.1 vdsStop 1.4 vdsStep 0.1}
    hv {model sg13_hv_nmos w 4.0 l 0.45 bodies {0.0 0.5 1.0} terminals {g s d} vgsStop 2.0 vgsStep 0.1 vdsStop 3.6 vdsStep 0.2}
}
set capacitanceFrequency 1e9

# ---------------------------------------------------------------
# Deck for the current sweeps
# ---------------------------------------------------------------

proc junction {widthUm} {
    set area  [format %.4g [expr {$widthUm * 0.34}]]
    set perim [format %.4g [expr {2.0 * ($widthUm + 0.34)}]]
    return "as=${area}p ad=${area}p ps=${perim}u pd=${perim}u"
}

# Junctions of one interior finger of a wide even array (z2 0.38 um shared)
proc interiorJunction {widthUm} {
    set area  [format %.4g [expr {$widthUm * 0.19}]]
    set perim [format %.4g [expr {$widthUm + 0.38}]]
    return "as=${area}p ad=${area}p ps=${perim}u pd=${perim}u"
}

proc writeDeck {path corner devices outDir} {
    set name [dict get $corner name]
    set deck [list "* kerpa unit-finger characterization, corner $name"]
    lappend deck {*}[kerpa::deck::modelLines $corner] ""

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
# Deck for the charges and the gate resistance
# ---------------------------------------------------------------

proc writeChargeDeck {path corner capacitances frequency} {
    set name [dict get $corner name]
    set deck [list "* kerpa unit-finger charges, corner $name"]
    lappend deck {*}[kerpa::deck::modelLines $corner] ""

    # one copy of the finger for each body bias and each driven terminal
    set control {}
    foreach {key device} $capacitances {
        dict with device {
            set alters {}
            set echoes {}
            foreach vsb $bodies body [lsearch -all $bodies *] {
                lappend deck "Vb_${key}_$body b_${key}_$body 0 -$vsb"
                foreach driven $terminals {
                    set tag ${key}_${body}_$driven
                    foreach terminal {g s d} {
                        set ac [expr {$terminal eq $driven ? " ac 1" : ""}]
                        lappend deck "V${terminal}_$tag ${terminal}_$tag 0 0$ac"
                    }
                    lappend deck "X_$tag d_$tag g_$tag s_$tag b_${key}_$body $model w=${w}u l=${l}u ng=1 m=1 [interiorJunction $w]"
                    lappend alters "  alter Vg_$tag dc = vgs" "  alter Vd_$tag dc = vds"
                }
                set values {}
                foreach row $terminals {
                    foreach column $terminals {
                        set current "i(V${row}_${key}_${body}_$column)"
                        lappend echoes "  let re_$row$column = real($current)" "  let im_$row$column = imag($current)"
                        lappend values "\$&re_$row$column" "\$&im_$row$column"
                    }
                }
                lappend echoes "  echo cap $key $body \$&vgs \$&vds [join $values]"
            }
            lappend control "let vgs = 0" "while vgs < [expr {$vgsStop + $vgsStep / 2}]" " let vds = 0" \
                " while vds < [expr {$vdsStop + $vdsStep / 2}]" {*}$alters "  ac lin 1 $frequency $frequency" \
                {*}$echoes "  setplot const" "  destroy all" "  let vds = vds + $vdsStep" " end" \
                " let vgs = vgs + $vgsStep" "end"
        }
    }

    # gate resistance of one and of two fingers, and the outer fringe of one
    foreach {key device} $capacitances {
        dict with device {
            lappend deck "Vrg_$key rg_$key 0 1.0"
            foreach count {1 2} {
                lappend deck "Xrg${count}_$key rg_$key rg_$key 0 0 $model w=[expr {$w * $count}]u l=${l}u ng=$count m=1"
            }
        }
    }
    lappend control "op"
    foreach {key device} $capacitances {
        set instance n.xrg%d_$key.n[dict get $device model]
        lappend control "echo rg $key \$&@[format $instance 1]\[rg\] \$&@[format $instance 2]\[rg\]"
        lappend control "echo fringe $key \$&@[format $instance 1]\[lp_cfr\] \$&@[format $instance 1]\[lp_cfrd\]"
        lappend control "echo body $key \$&@[format $instance 1]\[lp_rbulk\] \$&@[format $instance 1]\[lp_rwell\]"
    }

    lappend deck "" ".control" "set num_threads=1" "option numdgt=10" {*}$control "quit" ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

# ---------------------------------------------------------------
# Raw sweeps to tables
# ---------------------------------------------------------------

proc writeTable {rawPath tablePath cornerName device} {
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
# Admittances to charges
# ---------------------------------------------------------------

proc cmul {a b} {
    lassign $a p q
    lassign $b r s
    list [expr {$p * $r - $q * $s}] [expr {$p * $s + $q * $r}]
}

proc cinv {a} {
    lassign $a p q
    set m [expr {$p * $p + $q * $q}]
    list [expr {$p / $m}] [expr {-$q / $m}]
}

# Inverse of a complex matrix (rows of {re im}) by Gauss-Jordan elimination
proc matrixInverse {matrix} {
    set size [llength $matrix]
    set work {}
    for {set i 0} {$i < $size} {incr i} {
        set row [lindex $matrix $i]
        for {set j 0} {$j < $size} {incr j} { lappend row [expr {$i == $j ? {1.0 0.0} : {0.0 0.0}}] }
        lappend work $row
    }
    for {set column 0} {$column < $size} {incr column} {
        set scale [cinv [lindex $work $column $column]]
        lset work $column [lmap entry [lindex $work $column] { cmul $entry $scale }]
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} continue
            set factor [lindex $work $i $column]
            lset work $i [lmap entry [lindex $work $i] pivot [lindex $work $column] {
                lassign [cmul $factor $pivot] re im
                list [expr {[lindex $entry 0] - $re}] [expr {[lindex $entry 1] - $im}]
            }]
        }
    }
    return [lmap row $work { lrange $row $size end }]
}

# Charges of one finger from its measured currents (ngspice: current into the
# source's + node, so the device takes -i). The gate resistance rg is taken
# out as a series element of the gate port, and the fringe off the gate rows.
proc fingerCharges {values terminals rg fringeSource fringeDrain omega} {
    set size [llength $terminals]
    set admittance {}
    set index 0
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            lappend line [list [expr {-[lindex $values $index]}] [expr {-[lindex $values [expr {$index + 1}]]}]]
            incr index 2
        }
        lappend admittance $line
    }
    set impedance [matrixInverse $admittance]
    lset impedance 0 0 0 [expr {[lindex $impedance 0 0 0] - $rg}]
    set admittance [matrixInverse $impedance]

    set charges [dict create]
    foreach row $terminals i [lsearch -all $terminals *] {
        foreach column $terminals j [lsearch -all $terminals *] {
            dict set charges c$row$column [expr {[lindex $admittance $i $j 1] / $omega}]
        }
    }
    foreach {side fringe} [list s $fringeSource d $fringeDrain] {
        if {$side ni $terminals} {
            dict set charges cgg [expr {[dict get $charges cgg] - $fringe}]
            continue
        }
        dict set charges cgg [expr {[dict get $charges cgg] - $fringe}]
        dict set charges cg$side [expr {[dict get $charges cg$side] + $fringe}]
        dict set charges c${side}g [expr {[dict get $charges c${side}g] + $fringe}]
        dict set charges c$side$side [expr {[dict get $charges c$side$side] - $fringe}]
    }
    return [lmap name [dict keys $charges] { dict get $charges $name }]
}

# The charge deck echoes one line a grid point, VGS-major, and the tables are
# written VDS-major
proc writeChargeTables {logPath outDir cornerName capacitances frequency} {
    set channel [open $logPath r]
    set text [read $channel]
    close $channel
    set omega [expr {2 * acos(-1) * $frequency}]

    set written {}
    set gate {}
    foreach {key device} $capacitances {
        dict with device {}
        if {![regexp -line "^rg $key (\\S+) (\\S+)\\s*\$" $text -> one two]} {
            error "characterize: $logPath has no gate resistance of $key"
        }
        if {![regexp -line "^fringe $key (\\S+) (\\S+)\\s*\$" $text -> fringeSource fringeDrain]} {
            error "characterize: $logPath has no fringe of $key"
        }
        if {![regexp -line "^body $key (\\S+) (\\S+)\\s*\$" $text -> bulk well]} {
            error "characterize: $logPath has no bulk resistance of $key"
        }
        lappend gate [list $key $one $two [expr {$bulk + $well}]]

        set vgsCount [expr {int(round($vgsStop / $vgsStep)) + 1}]
        set vdsCount [expr {int(round($vdsStop / $vdsStep)) + 1}]
        set names {}
        foreach row $terminals { foreach column $terminals { lappend names "c$row$column\[F\]" } }
        foreach vsb $bodies body [lsearch -all $bodies *] {
            set points {}
            foreach {- values} [regexp -all -inline -line "^cap $key $body (.*)\$" $text] { lappend points $values }
            if {[llength $points] != $vgsCount * $vdsCount} {
                error "characterize: $logPath holds [llength $points] charge points of $key at vsb $vsb, expected [expr {$vgsCount * $vdsCount}]"
            }
            set path $outDir/${cornerName}_${key}_cap_vsb[format %.2f $vsb].tbl
            set out [open $path w]
            puts $out "# kerpa charge table corner=$cornerName device=$model w=${w}u l=${l}u vsb=$vsb per=finger columns: vgs\[V\] vds\[V\] [join $names]"
            for {set j 0} {$j < $vdsCount} {incr j} {
                for {set i 0} {$i < $vgsCount} {incr i} {
                    set values [lindex $points [expr {$i * $vdsCount + $j}]]
                    if {[llength $values] != 2 + 2 * [llength $names]} { error "characterize: short charge line in $logPath" }
                    set charges [fingerCharges [lrange $values 2 end] $terminals $one $fringeSource $fringeDrain $omega]
                    puts $out [format "%6.3f %6.3f %s" [lindex $values 0] [lindex $values 1] \
                        [join [lmap value $charges { format "% .5e" $value }]]]
                }
            }
            close $out
            lappend written $path
        }
    }

    # RG(N) = fixed + finger / N from one and two fingers. The kit scales the
    # bulk resistance up with the finger count.
    set path $outDir/${cornerName}_rg.tbl
    set out [open $path w]
    puts $out "# kerpa gate resistance corner=$cornerName columns: device rg_fixed\[ohm\] rg_finger\[ohm\] rbody_finger\[ohm\]"
    foreach entry $gate {
        lassign $entry key one two body
        set finger [expr {2.0 * ($one - $two)}]
        puts $out [format "%s %.5g %.5g %.5g" $key [expr {$one - $finger}] $finger $body]
    }
    close $out
    lappend written $path
    return $written
}

# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------

proc runDeck {deckPath outDir} {
    set previous [pwd]
    cd $outDir
    set status [catch {exec ngspice -b $deckPath > [file rootname $deckPath].log 2>@1}]
    cd $previous
    if {$status} { error "characterize: ngspice failed on $deckPath, see [file rootname $deckPath].log" }
}

proc main {argv} {
    global devices capacitances capacitanceFrequency repoDir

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
    # written aside and renamed, because corners run in parallel share it
    set scratch $outDir/.spiceinit.[pid]
    set channel [open $scratch w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} { puts $channel "osdi $osdi/$model.osdi" }
    close $channel
    file rename -force $scratch $outDir/.spiceinit

    set corners [kerpa::deck::readCorners $repoDir/signoff/kerpa.limits.toml]
    set names [lmap corner $corners { dict get $corner name }]
    if {$wanted eq ""} { set wanted $names }

    foreach name $wanted {
        set position [lsearch -exact $names $name]
        if {$position < 0} { error "characterize: unknown corner '$name' (known: $names)" }
        set corner [lindex $corners $position]

        set deckPath $outDir/characterize_$name.sp
        writeDeck $deckPath $corner $devices $outDir
        runDeck $deckPath $outDir
        foreach {key device} $devices {
            set raw $outDir/raw_${name}_$key.dat
            writeTable $raw $outDir/${name}_$key.tbl $name $device
            file delete $raw
            puts "characterize: wrote $outDir/${name}_$key.tbl"
        }

        set deckPath $outDir/charges_$name.sp
        writeChargeDeck $deckPath $corner $capacitances $capacitanceFrequency
        runDeck $deckPath $outDir
        foreach path [writeChargeTables [file rootname $deckPath].log $outDir $name $capacitances $capacitanceFrequency] {
            puts "characterize: wrote $path"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
