# ------------------------------------------------------------------------------
# draw.tcl -- rows, stacks and MIM arrays of the drawn leaves
# ------------------------------------------------------------------------------
# Sourced by each leaf's script after its tables of sizes and connections.

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------
proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]; set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]; set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# rectangle of half extents hx hy centred on x y, and a ring of the given
# width inside such a rectangle
proc centred {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}
proc frame {layer x y hx hy width} {
    foreach side {-1 1} {
        rect $layer [expr {$x - $hx}] [expr {$y + $side * $hy}] [expr {$x + $hx}] [expr {$y + $side * ($hy - $width)}]
        rect $layer [expr {$x + $side * $hx}] [expr {$y - $hy}] [expr {$x + $side * ($hx - $width)}] [expr {$y + $hy}]
    }
}

# axis-parallel path through the given corners
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                    [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Contacts from metal level "from" up to "to", square of the given side and
# centred on x y. TopMetal1 must enclose the TopVia1 cuts by 0.42 um, more
# than Magic's contact area gives.
proc vias {x y from to {size 0.5}} {
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {$level == 5 ? max(1.0, $size / 2.0) : $size / 2.0}]
        centred via$level $x $y $half $half
        if {$level == 5} { centred m6 $x $y [expr {$half + 0.45}] [expr {$half + 0.45}] }
    }
}

proc text {name layer x y {port 0}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    if {$port} { port make }
}

# Kit device with its origin at x y; equal parameters share one cell.
# Returns the bounding box of the placed instance.
proc device {kind x y args} {
    global device_cells
    set key [list $kind {*}$args]
    if {![info exists device_cells($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$kind new_device {*}$args
        set device_cells($key) [instance list celldef new_device]
        select cell new_device
        delete
    }
    box values 0 0 0 0
    getcell $device_cells($key) child 0 0 parent [snap $x]um [snap $y]um
    set bounds [lmap value [box values] { string map {um {}} $value }]
    select clear
    return $bounds
}

# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------
# The kit's generator puts the source and drain columns at l + 0.38 um and
# the top gate bar at w/2 + 0.22 um from the row centre. Its first column and
# every second one take the source via setting.
proc pitch {length} { return [expr {$length + 0.38}] }

# half extents inside the tap ring
proc row_size {name} {
    global fets
    lassign $fets($name) kind fingers width length
    set p [pitch $length]
    return [list [expr {$fingers * $p / 2.0 + 2 * $p + 1.0}] [expr {$width / 2.0 + 0.72}]]
}

# Net of a source or drain column. Even columns carry the drain and odd ones
# the source. In an interleaved row even columns carry the own net of the
# device whose fingers flank them, and odd ones the net its devices share.
proc column_net {name column} {
    global pins owners members
    lassign [dict get $pins $name] drain - source
    if {$column % 2} { return $source }
    if {![info exists owners($name)]} { return $drain }
    set last [expr {[llength $owners($name)] - 1}]
    set left [lindex $owners($name) [expr {max($column - 1, 0)}]]
    set right [lindex $owners($name) [expr {min($column, $last)}]]
    if {$left ne $right} { error "$name: column $column lies between $left and $right" }
    return [dict get $members($name) $left]
}

# One row centred on x y: fingers, dummies, tap ring and the strips that
# reach the buses at reach from the centre. Drains run up for drain_dir 1,
# down for -1. A strip whose direction and net are a key of ends stops at
# the track there instead, on a Via2. The top gate bar is led out past the
# dummy on gate_side to a via. Returns the gate nets with the points to lead
# them from.
#
# Magic cuts contacts tile by tile, and a tile of a contact strip that meets
# a neighbour's strip at another height is too thin for a cut. A ring that
# shares its frames with its neighbours therefore keeps its top and bottom
# contacts short of the corners.
#
# On a fully contacted row the vias from each column up to Metal2 cover only
# the 40 % of the column towards its own bus, so drain and source Metal2 never
# run side by side. A partly contacted row has its vias in the middle.
proc row {name x y reach drain_dir gate_side {ends {}} {shared 0}} {
    global fets pins segments owners track_taps
    lassign $fets($name) kind fingers width length dummies contacts
    set gates [lindex [dict get $pins $name] 1]
    set p [pitch $length]
    lassign [row_size $name] half_x half_y
    set bar [expr {$y + $width / 2.0 + 0.22}]
    if {$contacts < 100 || $width < 0.5} {
        set toward 20
        set away 20
    } else {
        set toward [expr {$drain_dir > 0 ? "+40" : "-40"}]
        set away   [expr {$drain_dir > 0 ? "-40" : "+40"}]
    }

    device $kind $x $y w $width l $length nf $fingers guard 0 conn_gates [expr {[llength $gates] == 1}] gate_ring 0 \
        topc 1 botc [expr {$fingers > 1 || $width < 0.5}] viagate 0 viasrc $toward viadrn $away diffcov $contacts doports 0

    # dummies, tied to the ring by Metal1 over all terminals
    if {$dummies} {
        foreach side {-1 1} {
            set center [expr {$x + $side * ($fingers * $p / 2.0 + 1.5 * $p)}]
            device $kind $center $y w $width l $length nf 1 guard 0 topc 0 botc 1 \
                viagate 0 viasrc 0 viadrn 0 diffcov 50 doports 0
            rect m1 [expr {$center - $p / 2.0 - 0.13}] $y \
                [expr {$center + $p / 2.0 + 0.13}] [expr {$y - $half_y - 0.15}]
        }
    }

    # tap ring
    set types {sg13_lv_nmos {psd psc} sg13_hv_nmos {hvpsd hvpsc} sg13_lv_pmos {nsd nsc} sg13_hv_pmos {hvnsd hvnsc}}
    lassign [dict get $types $kind] diffusion contact
    frame $diffusion $x $y [expr {$half_x + 0.3}] [expr {$half_y + 0.3}] 0.3
    frame m1 $x $y [expr {$half_x + 0.3}] [expr {$half_y + 0.3}] 0.3
    if {$shared} {
        set hx [expr {$half_x + 0.23}]
        set hy [expr {$half_y + 0.23}]
        foreach side {-1 1} {
            rect $contact [expr {$x - $hx + 0.4}] [expr {$y + $side * $hy}] [expr {$x + $hx - 0.4}] [expr {$y + $side * ($hy - 0.16)}]
            rect $contact [expr {$x + $side * $hx}] [expr {$y - $hy}] [expr {$x + $side * ($hx - 0.16)}] [expr {$y + $hy}]
        }
    } else {
        frame $contact $x $y [expr {$half_x + 0.23}] [expr {$half_y + 0.23}] 0.16
    }
    # an sg13_hv tap needs 0.62 um of NWell around it (NW.e1)
    if {$kind eq "sg13_lv_pmos"} { centred nwell $x $y [expr {$half_x + 0.7}] [expr {$half_y + 0.7}] }
    if {$kind eq "sg13_hv_pmos"} { centred nwell $x $y [expr {$half_x + 0.92}] [expr {$half_y + 0.92}] }

    # drain and source strips, from their vias over the ring into the buses
    # Under 0.5 um the kit's vias sit off the column's middle, so the strips
    # start across it and the contacts get Metal1 of the minimum area. Such a
    # row has gate contacts at both ends, which keeps the kit's device centred.
    set start [expr {$width < 1.0 || $contacts < 100 ? 0.0 : 0.1 * $width}]
    if {$width < 0.5} { set start [expr {-$width / 2.0}] }
    for {set column 0} {$column <= $fingers} {incr column} {
        set cx [expr {$x + ($column - $fingers / 2.0) * $p}]
        set dir [expr {$column % 2 == 0 ? $drain_dir : -$drain_dir}]
        set end [expr {$y + $dir * $reach}]
        set key [list $dir [column_net $name $column]]
        if {[dict exists $ends $key]} {
            set end [dict get $ends $key]
            centred via2 $cx $end 0.15 0.15
            lappend track_taps [list [lindex $key 1] $end $cx]
        }
        rect m2 [expr {$cx - 0.1}] [expr {$y + $dir * $start}] [expr {$cx + 0.1}] $end
        if {$width < 0.5} { centred m1 $cx $y 0.21 0.11 }
    }

    # gate
    if {[llength $gates] == 1} {
        set bar_end [expr {$x + $gate_side * ($fingers - 1) * $p / 2.0}]
        set via_x [expr {$x + $gate_side * ($fingers * $p / 2.0 + 2 * $p + 0.5)}]
        rect m1 $bar_end [expr {$bar - 0.08}] $via_x [expr {$bar + 0.08}]
        centred via1 $via_x $bar 0.15 0.15
        return [dict create $gates [list $via_x $bar]]
    }

    # Interleaved gates: each run of fingers on one gate net has Metal1 bars
    # over its gate contacts at both ends, and a via on the bar away from the
    # row's own nets at an even column of the run whose strip runs the other
    # way. The first gate net takes a Metal3 lane 0.6 um past that bar and the
    # second a Metal4 lane on it, so each lane passes over the other's vias.
    # The source and drain contacts must keep clear of the vias, so they may
    # cover half the width at most. A lone finger's far contact is lengthened
    # to the minimum area of Metal1.
    if {[info exists owners($name)]} {
        set side [expr {-$drain_dir}]
        set near [expr {$y + $side * ($width / 2.0 + 0.22)}]
        set far [expr {$y - $side * ($width / 2.0 + 0.22)}]
        set lanes [dict create]
        set first 0
        while {$first < $fingers} {
            set net [lindex [dict get $pins [lindex $owners($name) $first]] 1]
            set last $first
            while {$last + 1 < $fingers && [lindex [dict get $pins [lindex $owners($name) [expr {$last + 1}]]] 1] eq $net} {
                incr last
            }
            set columns {}
            for {set column $first} {$column <= $last + 1} {incr column} {
                if {$column % 2 || ($column == $first && $first > 0) || ($column == $last + 1 && $last + 1 < $fingers)} continue
                lappend columns $column
            }
            if {![llength $columns]} { error "$name: fingers $first to $last have no column of their own for a gate via" }
            set via_x [expr {$x + ([lindex $columns [expr {[llength $columns] / 2}]] - $fingers / 2.0) * $p}]
            set x1 [expr {$x + ($first - ($fingers - 1) / 2.0) * $p}]
            set x2 [expr {$x + ($last - ($fingers - 1) / 2.0) * $p}]
            rect m1 [expr {min($x1, $via_x)}] [expr {$near - 0.08}] [expr {max($x2, $via_x)}] [expr {$near + 0.08}]
            if {$last > $first} {
                rect m1 $x1 [expr {$far - 0.08}] $x2 [expr {$far + 0.08}]
            } else {
                rect m1 [expr {$x1 - 0.13}] $far [expr {$x1 + 0.13}] [expr {$far - $side * 0.3}]
            }
            centred via1 $via_x $near 0.15 0.15
            centred via2 $via_x $near 0.15 0.15
            centred m2 $via_x [expr {$near - $side * 0.15}] 0.15 0.3
            if {[lsearch $gates $net] == 0} {
                wire m3 0.4 $via_x $near $via_x [expr {$near + $side * 0.6}]
            } else {
                centred via3 $via_x $near 0.15 0.15
                centred m3 $via_x $near 0.25 0.15
            }
            dict lappend lanes $net $via_x
            set first [expr {$last + 1}]
        }
        set points [dict create]
        foreach net $gates exit $gate_side index [lsearch -all $gates *] {
            set xs [lsort -real [dict get $lanes $net]]
            set from [expr {$exit < 0 ? [lindex $xs end] : [lindex $xs 0]}]
            if {$index == 0} {
                dict set points $net [list $from [expr {$near + $side * 0.6}] m3]
            } else {
                dict set points $net [list $from $near m4]
            }
        }
        return $points
    }

    # Segment gates: a Metal1 bar over the gate contacts at each end of the
    # segment, and from the top bar a Metal3 lane over the row towards the
    # straps. The via sits on the segment's last inner column on that side
    # whose strip runs down, clear of the strips that cross the bar. The
    # segment nearest the straps takes the lane nearest the bar, so no lane
    # crosses another segment's drop. The via's Metal2 is lengthened to the
    # minimum area of the layer.
    set points [dict create]
    set first 0
    foreach count $segments($name) net $gates index [lsearch -all $gates *] {
        set last [expr {$first + $count - 1}]
        foreach side {-1 1} {
            set bar_y [expr {$y + $side * ($width / 2.0 + 0.22)}]
            rect m1 [expr {$x + ($first - ($fingers - 1) / 2.0) * $p}] [expr {$bar_y - 0.08}] \
                [expr {$x + ($last - ($fingers - 1) / 2.0) * $p}] [expr {$bar_y + 0.08}]
        }
        set column [expr {$gate_side > 0 ? $last : $first + 1}]
        if {($column % 2 == 0) != ($drain_dir < 0)} { incr column [expr {-$gate_side}] }
        set via_x [expr {$x + ($column - $fingers / 2.0) * $p}]
        centred via1 $via_x $bar 0.15 0.15
        centred via2 $via_x $bar 0.15 0.15
        centred m2 $via_x [expr {$bar - 0.15}] 0.15 0.3
        set rank [expr {$gate_side > 0 ? [llength $gates] - 1 - $index : $index}]
        set lane [expr {$bar - $rank * 1.0}]
        wire m3 0.4 $via_x $bar $via_x $lane
        dict set points $net [list $via_x $lane m3]
        set first [expr {$last + 1}]
    }
    return $points
}

# ------------------------------------------------------------------------------
# Stacks
# ------------------------------------------------------------------------------
# An item of a stack is a band when it names rows, a group of tracks when it
# names several nets, and otherwise a bus.
proc kind_of {item} {
    global fets
    if {[info exists fets([lindex $item 0])]} { return band }
    if {[llength $item] > 1} { return group }
    return bus
}

# half width and half height of a band, tap rings included
proc band_size {band} {
    global ring_gap
    set width [expr {$ring_gap * ([llength $band] - 1)}]
    set height 0
    foreach name $band {
        lassign [row_size $name] half_x half_y
        set width [expr {$width + 2 * ($half_x + 0.3)}]
        set height [expr {max($height, $half_y + 0.6)}]
    }
    return [list [expr {$width / 2.0}] $height]
}

# A group holds one Metal3 track a net, 0.4 um wide at a pitch of 0.8 um.
# The nets before a bar face the band below and those after it the band
# above; a group without a bar faces both.
proc group_height {item} {
    return [expr {0.8 * [llength [lsearch -all -not $item |]] + 0.2}]
}

# A stack of bands, buses and groups of tracks with its lower left corner at
# x0 y0. Every run of rows with one tap ring net gets a Metal1 spine on each
# side, tied to the buses of its net. Side straps stand outside the spines.
# Returns the buses, straps and extents.
proc stack {style x0 y0 items} {
    global fets pins styles owners track_taps ring_gap
    lassign [dict get $styles $style] bus_default bus_heights overlays left_straps right_straps
    set track_taps {}
    lassign [stack_width $style $items] - reach_left half spine
    set center [expr {$x0 + $reach_left}]
    foreach straps [list $left_straps $right_straps] sign {-1 1} {
        set edge [expr {$spine + 0.6}]
        foreach {net width} $straps {
            set strap_x($net) [expr {$center + $sign * ($edge + $width / 2.0)}]
            set strap_width($net) $width
            set strap_side($net) $sign
            set edge [expr {$edge + $width + 0.6}]
        }
        set extent($sign) [expr {$center + $sign * ($edge - 0.6)}]
    }

    # item extents and track heights, bottom to top
    set y $y0
    foreach item $items index [lsearch -all $items *] {
        set bottom($index) $y
        switch [kind_of $item] {
            band  { set y [expr {$y + 2 * [lindex [band_size $item] 1]}] }
            group {
                set split [lsearch $item |]
                set facing($index,1) {}
                set facing($index,-1) {}
                set tracks($index) {}
                foreach net [lsearch -all -inline -not $item |] position [lsearch -all [lsearch -all -inline -not $item |] *] {
                    set track_y [expr {$y + 0.5 + 0.8 * $position}]
                    lappend tracks($index) [list $net $track_y]
                    if {$split < 0 || $position < $split} { dict set facing($index,1) $net $track_y }
                    if {$split < 0 || $position >= $split} { dict set facing($index,-1) $net $track_y }
                }
                set y [expr {$y + [group_height $item]}]
            }
            bus {
                set y [expr {$y + ([dict exists $bus_heights $item] ? [dict get $bus_heights $item] : $bus_default)}]
            }
        }
        set top($index) $y
    }

    # bands, bottom to top
    set buses {}
    set rings {}
    set points [dict create]
    foreach item $items index [lsearch -all $items *] {
        if {[kind_of $item] eq "bus"} {
            lappend buses [list $item $bottom($index) $top($index)]
            continue
        }
        if {[kind_of $item] ne "band"} continue
        set below [lindex $items [expr {$index - 1}]]
        set above [lindex $items [expr {$index + 1}]]

        # tracks that the band reaches, by direction and net
        set ends [dict create]
        foreach dir {-1 1} {
            set neighbour [expr {$index + $dir}]
            if {![info exists facing($neighbour,$dir)]} continue
            dict for {net track_y} $facing($neighbour,$dir) { dict set ends [list $dir $net] $track_y }
        }

        lassign [band_size $item] band_half band_height
        set row_y [expr {$bottom($index) + $band_height}]
        set reach [expr {$band_height + 0.5}]
        set x [expr {[llength $item] == 1 ? $center : $center - $band_half}]
        foreach name $item position [lsearch -all $item *] {
            lassign [dict get $pins $name] drain gate source
            if {[serves $below $drain -1 $ends] && [serves $above $source 1 $ends]} {
                set drain_dir -1
            } elseif {[serves $above $drain 1 $ends] && [serves $below $source -1 $ends]} {
                set drain_dir 1
            } else {
                error "$name lies between $below and $above, not $drain and $source"
            }
            lassign [row_size $name] half_x
            if {[llength $item] > 1} { set x [expr {$x + $half_x + 0.3}] }

            # A gate on a bus or track next to its band is tied to it there.
            # Otherwise it is led to the strap of its net.
            set net [lindex $gate 0]
            set local [expr {[llength $gate] == 1 && ($gate eq $below || $gate eq $above ||
                [dict exists $ends [list 1 $gate]] || [dict exists $ends [list -1 $gate]])}]
            if {$local} {
                set side [expr {$position == 0 ? -1 : 1}]
            } elseif {[info exists owners($name)] && [llength $gate] > 1} {
                set side {}
                foreach net $gate {
                    if {![info exists strap_side($net)]} { error "$name: gate net $net has no strap in the $style stack" }
                    lappend side $strap_side($net)
                }
            } elseif {[info exists strap_side($net)]} {
                set side $strap_side($net)
            } else {
                error "$name: gate net $net has no strap in the $style stack"
            }
            if {[llength $gate] > 1 && ![info exists owners($name)]} {
                set inner [lmap {strap width} [expr {$side < 0 ? $left_straps : $right_straps}] { set strap }]
                if {[lrange $inner 0 [llength $gate]-1] ne [expr {$side < 0 ? $gate : [lreverse $gate]}]} {
                    error "$name: the gate straps of its segments are not innermost in segment order"
                }
            }
            dict for {net point} [row $name $x $row_y $reach $drain_dir $side $ends [expr {$ring_gap < 0}]] {
                lassign $point via_x via_y
                if {!$local} {
                    dict lappend points $net $point
                } elseif {$net eq $above || $net eq $below} {
                    set tie [expr {$net eq $above ? $row_y + $reach : $row_y - $reach}]
                    rect m2 [expr {$via_x - 0.2}] $via_y [expr {$via_x + 0.2}] $tie
                } else {
                    set tie [expr {[dict exists $ends [list 1 $net]] ? [dict get $ends [list 1 $net]] : [dict get $ends [list -1 $net]]}]
                    rect m2 [expr {$via_x - 0.2}] $via_y [expr {$via_x + 0.2}] $tie
                    centred via2 $via_x $tie 0.15 0.15
                    lappend track_taps [list $net $tie $via_x]
                }
            }

            # A pMOS ring sits on its source net and an nMOS ring on VSS. The
            # inner rings of a band with shared frames are tied through their
            # neighbours. well is the NWell margin past the band.
            set kind [lindex $fets($name) 0]
            set well [dict get {sg13_lv_nmos 0 sg13_hv_nmos 0 sg13_lv_pmos 0.4 sg13_hv_pmos 0.92} $kind]
            set ring_net [expr {$well > 0 ? $source : "VSS"}]
            if {[llength $item] == 1} {
                set tie_side 0
            } elseif {$position == 0} {
                set tie_side -1
            } elseif {$position == [llength $item] - 1} {
                set tie_side 1
            } else {
                set tie_side 2
            }
            lappend rings [list $ring_net $bottom($index) $top($index) $x $half_x $row_y $tie_side $well]
            if {[llength $item] > 1} { set x [expr {$x + $half_x + 0.3 + $ring_gap}] }
        }
    }
    set y $top([expr {[llength $items] - 1}])

    # buses, from spine to spine or on to the strap of their own net
    foreach bus $buses {
        lassign $bus net y1 y2
        set x1 [expr {$center - $spine}]
        set x2 [expr {$center + $spine}]
        if {[info exists strap_x($net)]} {
            set end [expr {$strap_x($net) + $strap_side($net) * $strap_width($net) / 2.0}]
            if {$strap_side($net) < 0} { set x1 $end } else { set x2 $end }
            set hw [expr {$strap_width($net) / 2.0}]
            rect via2 [expr {$strap_x($net) - $hw}] $y1 [expr {$strap_x($net) + $hw}] $y2
            dict lappend points $net [list $strap_x($net) $y1] [list $strap_x($net) $y2]
        }
        rect m2 $x1 $y1 $x2 $y2
        if {$net in $overlays} {
            rect via2 [expr {$center - $half + 0.5}] $y1 [expr {$center + $half - 0.5}] $y2
        }
    }

    # Tracks span their taps. A net with a strap leaves its first track past
    # the spine on a Via2 and reaches the strap on Metal2. A net on both sides
    # of a bar joins its two tracks by a Metal4 riser at its first tap below.
    set drawn {}
    foreach index [array names tracks] {
        set spans [dict create]
        foreach track $tracks($index) {
            lassign $track net track_y
            set xs [lmap tap $track_taps {
                if {[lindex $tap 0] ne $net || abs([lindex $tap 1] - $track_y) > 0.01} continue
                lindex $tap 2
            }]
            if {[llength $xs]} { dict set spans $track [lsort -real $xs] }
        }
        set first [dict create]
        foreach track $tracks($index) {
            lassign $track net track_y
            if {![dict exists $spans $track]} continue
            if {[dict exists $first $net]} {
                lassign [dict get $first $net] riser_x low_y
                dict lappend spans $track $riser_x
                centred via3 $riser_x $low_y 0.15 0.15
                centred via3 $riser_x $track_y 0.15 0.15
                rect m4 [expr {$riser_x - 0.15}] $low_y [expr {$riser_x + 0.15}] $track_y
                continue
            }
            dict set first $net [list [lindex [dict get $spans $track] 0] $track_y]
            if {[info exists strap_side($net)]} {
                set exit_x [expr {$center + $strap_side($net) * ($spine - 0.2)}]
                dict lappend spans $track $exit_x
                centred via2 $exit_x $track_y 0.15 0.15
                dict lappend points $net [list $exit_x $track_y]
            }
        }
        dict for {track xs} $spans {
            lassign $track net track_y
            set xs [lsort -real $xs]
            rect m3 [expr {[lindex $xs 0] - 0.2}] [expr {$track_y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$track_y + 0.2}]
            lappend drawn [list $net $track_y [lindex $xs 0] [lindex $xs end]]
        }
    }

    # tap spines
    set runs {}
    foreach ring $rings {
        lassign $ring net y1 y2
        if {[llength $runs] && [lindex $runs end 0] eq $net} {
            lset runs end 2 [expr {max([lindex $runs end 2], $y2)}]
            lset runs end 3 [concat [lindex $runs end 3] [list $ring]]
        } else {
            lappend runs [list $net $y1 $y2 [list $ring]]
        }
    }
    foreach run $runs {
        lassign $run net y1 y2 members
        foreach bus $buses {
            lassign $bus bus_net b1 b2
            if {$bus_net ne $net || $b2 < $y1 - 0.01 || $b1 > $y2 + 0.01} continue
            set y1 [expr {min($y1, $b1)}]
            set y2 [expr {max($y2, $b2)}]
            foreach sign {-1 1} {
                rect via1 [expr {$center + $sign * ($half + 0.5)}] $b1 [expr {$center + $sign * $spine}] $b2
            }
        }
        foreach sign {-1 1} {
            rect m1 [expr {$center + $sign * ($half + 0.5)}] $y1 [expr {$center + $sign * $spine}] $y2
            foreach ring $members {
                lassign $ring - - - x half_x row_y tie_side
                if {$tie_side != 0 && $tie_side != $sign} continue
                rect m1 [expr {$x + $sign * $half_x}] [expr {$row_y - 0.3}] \
                    [expr {$center + $sign * ($half + 0.5)}] [expr {$row_y + 0.3}]
            }
        }
        set margin [lindex $members 0 7]
        if {$margin > 0} {
            rect nwell [expr {$center - $half - $margin}] [expr {$y1 + 0.5 - $margin}] \
                [expr {$center + $half + $margin}] [expr {$y2 - 0.1}]
        }
    }

    # side straps, fed from the gate vias, buses and tracks of their net
    set straps [dict create]
    foreach {net list} $points {
        set x $strap_x($net)
        set hw [expr {$strap_width($net) / 2.0}]
        set low 1e9
        set high -1e9
        foreach point $list {
            lassign $point px py layer
            if {$layer eq "m3"} {
                rect m3 $px [expr {$py - 0.2}] [expr {$x + $strap_side($net) * $hw}] [expr {$py + 0.2}]
            } elseif {$layer eq "m4"} {
                wire m4 0.4 $px $py $x $py
                centred via3 $x $py 0.15 0.15
            } elseif {$px != $x} {
                rect m2 $px [expr {$py - 0.2}] [expr {$x + $strap_side($net) * $hw}] [expr {$py + 0.2}]
                rect via2 [expr {$x - $hw + 0.1}] [expr {$py - 0.2}] [expr {$x + $hw - 0.1}] [expr {$py + 0.2}]
            }
            set low [expr {min($low, $py - 0.5)}]
            set high [expr {max($high, $py + 0.5)}]
        }
        rect m3 [expr {$x - $hw}] $low [expr {$x + $hw}] $high
        dict set straps $net [list $x $low $high $strap_width($net)]
    }

    return [dict create buses $buses straps $straps tracks $drawn center $center spine $spine half $half \
        left $extent(-1) right $extent(1) bottom $y0 top $y]
}

# first drawn track of a net in a stack, as its y and x extent
proc track {stack net} {
    foreach track [dict get $stack tracks] {
        if {[lindex $track 0] eq $net} { return [lrange $track 1 3] }
    }
    error "no track $net"
}

# Width of a stack, and the reach of its left straps, the half width of its
# bands and the spine from its centre
proc stack_width {style items} {
    global styles
    lassign [dict get $styles $style] - - - left_straps right_straps
    set half 0
    foreach item $items {
        if {[kind_of $item] ne "band"} continue
        set half [expr {max($half, [lindex [band_size $item] 0])}]
    }
    set spine [expr {$half + 1.1}]
    set reach(left) [expr {$spine + 0.6}]
    set reach(right) [expr {$spine + 0.6}]
    foreach side {left right} straps [list $left_straps $right_straps] {
        foreach {net width} $straps { set reach($side) [expr {$reach($side) + $width + 0.6}] }
    }
    return [list [expr {$reach(left) + $reach(right) - 1.2}] $reach(left) $half $spine]
}

# A bus item reaches a single net; a group reaches the nets of its tracks
# that face the band in direction dir.
proc serves {item nets dir ends} {
    if {[kind_of $item] eq "bus"} { return [expr {[llength $nets] == 1 && $item eq $nets}] }
    if {[kind_of $item] ne "group"} { return 0 }
    foreach net $nets {
        if {![dict exists $ends [list $dir $net]]} { return 0 }
    }
    return 1
}

# height of the middle of a bus above the foot of its stack
proc offset {style items net} {
    global fets styles
    lassign [dict get $styles $style] bus_default bus_heights
    set y 0
    foreach item $items {
        switch [kind_of $item] {
            band  { set y [expr {$y + 2 * [lindex [band_size $item] 1]}] }
            group { set y [expr {$y + [group_height $item]}] }
            bus {
                set height [expr {[dict exists $bus_heights $item] ? [dict get $bus_heights $item] : $bus_default}]
                if {$item eq $net} { return [expr {$y + $height / 2.0}] }
                set y [expr {$y + $height}]
            }
        }
    }
    error "no bus $net in the $style stack"
}

proc middle {low high} { return [expr {($low + $high) / 2.0}] }
proc strap {stack net} { return [dict get $stack straps $net] }
proc bus {stack net} {
    foreach bus [dict get $stack buses] {
        if {[lindex $bus 0] eq $net} { return [lrange $bus 1 2] }
    }
    error "no bus $net"
}
proc spine_edge {stack sign} {
    return [expr {[dict get $stack center] + $sign * [dict get $stack spine]}]
}

# ------------------------------------------------------------------------------
# MIM arrays
# ------------------------------------------------------------------------------
# The kit joins the units of a column. Here a Metal5 bar along the bottom edge
# joins the bottom plates, and TopMetal1 bars across the unit rows join the top
# plates to a spine on one side, which ends in a TopVia1 to a Metal5 foot
# below the array. The generator stops at 30 um a side, the kit's rules at
# 5625 um2 a MIM, so its limits are raised to 75 um.
proc cap_size {name} {
    global capacitor
    lassign $capacitor($name) unit columns rows
    set pitch [expr {$unit + 1.8}]
    return [list [expr {($columns * $pitch - 0.6) / 2.0}] [expr {($rows * $pitch - 0.6) / 2.0}] $pitch]
}

# array with its left edge at x0 (spine included) and its bottom edge at y0,
# spine on side "left" or "right"
proc cap_array {name x0 y0 side} {
    global capacitor
    lassign $capacitor($name) unit columns rows
    lassign [cap_size $name] half_w half_h pitch
    if {$side eq "left"} {
        set spine [expr {$x0 + 1.0}]
        set x [expr {$spine + 2.0 + $half_w}]
        set near [expr {$x + $half_w - 1.0}]
    } else {
        set x [expr {$x0 + $half_w}]
        set spine [expr {$x + $half_w + 2.0}]
        set near [expr {$x - $half_w + 1.0}]
    }
    set y [expr {$y0 + $half_h}]
    device cap_cmim $x $y w $unit l $unit nx $columns ny $rows wmax 75.0 lmax 75.0 doports 0

    rect m5 [expr {$x - $half_w}] $y0 [expr {$x + $half_w}] [expr {$y0 + 0.5}]
    for {set row 0} {$row < $rows} {incr row} {
        set row_y [expr {$y + ($row - ($rows - 1) / 2.0) * $pitch}]
        rect m6 [expr {$spine + ($side eq "left" ? -1.0 : 1.0)}] [expr {$row_y - 1.0}] $near [expr {$row_y + 1.0}]
    }
    set foot [expr {$y0 - 3.0}]
    rect m6 [expr {$spine - 1.0}] [expr {$foot - 1.0}] [expr {$spine + 1.0}] [expr {$y0 + $pitch / 2.0}]
    centred m5 $spine $foot 1.0 1.0
    vias $spine $foot 5 6
    return [dict create foot [list $spine $foot] bar [list [expr {$x - $half_w}] [expr {$x + $half_w}] [expr {$y0 + 0.25}]] \
        left [expr {min($spine - 1.45, $x - $half_w)}] right [expr {max($spine + 1.45, $x + $half_w)}] \
        bottom [expr {$foot - 1.45}] top [expr {$y0 + 2 * $half_h}]]
}

# width of an array with its spine
proc cap_width {name} {
    return [expr {2 * [lindex [cap_size $name] 0] + 3.45}]
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
# The leaf script sets mos, connections, resistors, caps and styles,
# segmented or interleaved where a row holds several devices, and ring_gap
# (-0.3 um) where the tap rings of a band share their frames.
#
# An interleaved row lists its devices by letter and its fingers as a string
# of those letters. Its devices share a unit finger and a source or a drain.
# Fingers that meet at a column of their own nets must belong to one device,
# so a device's fingers come in pairs except at the ends of the row.
proc read_tables {} {
    uplevel #0 {
        if {![info exists segmented]} { set segmented {} }
        if {![info exists interleaved]} { set interleaved {} }
        if {![info exists ring_gap]} { set ring_gap 0.6 }
        foreach {name kind fingers width length dummies contacts} $mos {
            set fets($name) [list $kind $fingers $width $length $dummies $contacts]
        }
        set pins [dict create]
        foreach {name drain gate source} $connections { dict set pins $name [list $drain $gate $source] }
        foreach {name members} $segmented {
            set first [lindex $members 0]
            lassign [dict get $pins $first] drain - source
            set segments($name) {}
            set gates {}
            foreach member $members {
                lassign [dict get $pins $member] member_drain gate member_source
                if {[lreplace $fets($member) 1 1] ne [lreplace $fets($first) 1 1] || "$member_drain $member_source" ne "$drain $source"} {
                    error "segment $member of $name differs from $first in more than fingers and gate"
                }
                lappend segments($name) [lindex $fets($member) 1]
                lappend gates $gate
            }
            set fets($name) [lreplace $fets($first) 1 1 [tcl::mathop::+ {*}$segments($name)]]
            dict set pins $name [list $drain $gates $source]
        }
        foreach {name letters pattern} $interleaved {
            set owners($name) [lmap letter [split [string map {" " ""} $pattern] ""] { dict get $letters $letter }]
            set first [lindex $letters 1]
            set gates {}
            set drains {}
            set sources {}
            foreach {letter member} $letters {
                if {[lrange $fets($member) 2 3] ne [lrange $fets($first) 2 3] || [lindex $fets($member) 0] ne [lindex $fets($first) 0]} {
                    error "$member of $name has another unit finger than $first"
                }
                if {[llength [lsearch -all $owners($name) $member]] != [lindex $fets($member) 1]} {
                    error "$name holds [llength [lsearch -all $owners($name) $member]] fingers of $member, not [lindex $fets($member) 1]"
                }
                lassign [dict get $pins $member] drain gate source
                lappend drains $member $drain
                lappend sources $member $source
                if {$gate ni $gates} { lappend gates $gate }
            }
            if {[llength [lsort -unique [dict values $drains]]] == 1} {
                set common [lindex $drains 1]
                set members($name) $sources
            } elseif {[llength [lsort -unique [dict values $sources]]] == 1} {
                set common [lindex $sources 1]
                set members($name) $drains
            } else {
                error "the devices of $name share neither source nor drain"
            }
            set fets($name) [lreplace $fets($first) 1 1 [llength $owners($name)]]
            dict set pins $name [list [lsort -unique [dict values $members($name)]] $gates $common]
        }
        foreach {name kind width length} $resistors { set resistor($name) [list $kind $width $length] }
        foreach {name unit columns rows} $caps { set capacitor($name) [list $unit $columns $rows] }
        set styles [dict create {*}[concat {*}[lmap {name bus heights overlays left right} $styles {
            list $name [list $bus $heights $overlays $left $right]
        }]]]
    }
}

# The kit's resistor cells have their contact heads at +-(l/2 + 0.24) um on
# Metal2.
proc head {name} {
    global resistor
    return [expr {[lindex $resistor($name) 2] / 2.0 + 0.24}]
}
proc resistor {name x y} {
    global resistor
    lassign $resistor($name) kind width length
    return [device $kind $x $y w $width l $length bar 0]
}
