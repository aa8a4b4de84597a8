# ------------------------------------------------------------------------------
# kerpa_core.tcl -- Magic layout of the driver and output stage
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# A device is drawn as rows of equal fingers, with a dummy finger at each end
# of a row where asked. Widths and lengths are in um.

#        device  kit cell        fingers  width  length  rows  dummies
set mos {
         M1      sg13_lv_nmos    160      2.0    0.13    2     1
         M2      sg13_hv_nmos    96       4.0    0.45    2     1
         MH      sg13_lv_pmos    320      2.0    0.30    4     1
         MD      sg13_lv_pmos    1        2.0    0.30    1     1
         MP      sg13_lv_pmos    90       2.0    0.13    2     1
         MN      sg13_lv_nmos    36       2.0    0.13    1     1
         MOFF    sg13_lv_pmos    1        1.0    0.13    1     0
         MENP    sg13_lv_pmos    1        1.0    0.13    1     0
         MENN    sg13_lv_nmos    1        0.5    0.13    1     0
         MCLAMP  sg13_lv_nmos    1        1.0    0.13    1     0
}

#        device  drain   gate   source
set connections {
         M1      X       VG     VSS
         M2      RFOUT   VCAS   X
         MH      vh      IBD    VDD
         MD      IBD     IBD    VDD
         MP      out     in     vh
         MN      out     in     VSS
         MOFF    IBD     EN     VDD
         MENP    enb     EN     VDD
         MENN    enb     EN     VSS
         MCLAMP  out     enb    VSS
}

#        resistor  kit cell  width  length
set resistors {
         RFB       rppd      4.0    4.3
         Rg        rhigh     1.0    1.35
}

# MIM arrays of square units
#        capacitor  unit side  columns  rows
set caps {
         CIN        14.0       1        1
         CC         23.335     3        3
         CDEC       29.0       2        2
         Ccas       27.335     3        3
}

# A stack lists, bottom to top, the bus nets and the rows between them. Each
# row sends its drains and sources to the neighbouring bus of the same net.
# The output stack repeats M2 over M1 once for each row of M1.
set driver_stack {VDD MOFF IBD MD VDD MH vh MH VDD MH vh MP out MN VSS MENN enb MENP VDD MH vh MP out MCLAMP VSS}

# Bus and bus strap widths (um), bus straps over the rows by net, gate straps
# outside the rows on the left and on the right
#        stack   bus    strap  bus straps                gate left  gate right
set styles {
         output  4.0    3.0    {RFOUT 3 X 3 VSS 3}       {VG}       {VCAS}
         driver  1.5    1.5    {VDD 3 vh 3 out 2 VSS 2}  {IBD EN}   {in enb}
}

# ------------------------------------------------------------------------------
# Drawing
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

# Contacts from metal level "from" up to "to", centred on x y. TopMetal1 must
# enclose the TopVia1 cuts by 0.42 um, more than Magic's contact area gives.
proc vias {x y from to {size 0.5}} {
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {$level == 5 ? 1.0 : $size / 2.0}]
        centred via$level $x $y $half $half
        if {$level == 5} { centred m6 $x $y [expr {$half + 0.45}] [expr {$half + 0.45}] }
    }
}

proc text {name layer x y {port 0}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    if {$port} { port make }
}

# kit device with its origin at x y; equal parameters share one cell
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
}

# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------
# The kit's generator puts the source and drain columns at l + 0.38 um and
# the top gate bar at w/2 + 0.22 um from the row centre.
proc pitch {length} { return [expr {$length + 0.38}] }

# half extents inside the tap ring
proc row_size {name} {
    global fets
    lassign $fets($name) kind fingers width length rows
    set p [pitch $length]
    return [list [expr {$fingers / $rows * $p / 2.0 + 2 * $p + 1.0}] [expr {$width / 2.0 + 0.72}]]
}

# One row centred on x y: fingers, dummies, tap ring and the strips to the
# buses. Drains run up for drain_dir 1, down for -1. The top gate bar is led
# out past the dummy on gate_side to a via, which is returned.
proc row {name x y drain_dir gate_side} {
    global fets
    lassign $fets($name) kind fingers width length rows dummies
    set count [expr {$fingers / $rows}]
    set p [pitch $length]
    lassign [row_size $name] half_x half_y
    set bar [expr {$y + $width / 2.0 + 0.22}]

    device $kind $x $y w $width l $length nf $count guard 0 conn_gates 1 gate_ring 0 \
        topc 1 botc [expr {$count > 1}] viagate 0 doports 0

    # dummies, tied to the ring by Metal1 over all terminals
    if {$dummies} {
        foreach side {-1 1} {
            set center [expr {$x + $side * ($count * $p / 2.0 + 1.5 * $p)}]
            device $kind $center $y w $width l $length nf 1 guard 0 topc 0 botc 1 \
                viagate 0 viasrc 0 viadrn 0 diffcov 50 doports 0
            rect m1 [expr {$center - $p / 2.0 - 0.13}] $y \
                [expr {$center + $p / 2.0 + 0.13}] [expr {$y - $half_y - 0.15}]
        }
    }

    # tap ring
    set types {sg13_lv_nmos {psd psc} sg13_hv_nmos {hvpsd hvpsc} sg13_lv_pmos {nsd nsc}}
    lassign [dict get $types $kind] diffusion contact
    frame $diffusion $x $y [expr {$half_x + 0.3}] [expr {$half_y + 0.3}] 0.3
    frame m1 $x $y [expr {$half_x + 0.3}] [expr {$half_y + 0.3}] 0.3
    frame $contact $x $y [expr {$half_x + 0.23}] [expr {$half_y + 0.23}] 0.16
    if {$kind eq "sg13_lv_pmos"} { centred nwell $x $y [expr {$half_x + 0.7}] [expr {$half_y + 0.7}] }

    # drain and source strips, over the ring into the buses
    set reach [expr {$half_y + 0.8}]
    for {set column 0} {$column <= $count} {incr column} {
        set cx [expr {$x + ($column - $count / 2.0) * $p}]
        set dir [expr {$column % 2 == 0 ? $drain_dir : -$drain_dir}]
        rect m2 [expr {$cx - 0.1}] $y [expr {$cx + 0.1}] [expr {$y + $dir * $reach}]
    }

    # gate
    set bar_end [expr {$x + $gate_side * ($count - 1) * $p / 2.0}]
    set via_x [expr {$x + $gate_side * ($count * $p / 2.0 + 2 * $p + 0.5)}]
    rect m1 $bar_end [expr {$bar - 0.08}] $via_x [expr {$bar + 0.08}]
    centred via1 $via_x $bar 0.15 0.15
    return [list $via_x $bar]
}

# ------------------------------------------------------------------------------
# Stacks
# ------------------------------------------------------------------------------
# A stack of rows and buses with its lower left corner at x0 y0. Every run of
# rows with one kind of tap ring gets a Metal1 spine on each side, tied to
# the buses of its net. Gate straps (Metal3) stand outside the spines, bus
# straps (Metal3) over the rows. Returns the buses, straps and extents.
proc stack {style x0 y0 items} {
    global fets pins styles
    lassign [dict get $styles $style] bus_height strap_width strap_nets gate_left gate_right

    set half 0
    foreach item $items {
        if {[info exists fets($item)]} { set half [expr {max($half, [lindex [row_size $item] 0] + 0.3)}] }
    }
    set spine [expr {$half + 1.1}]
    set center [expr {$x0 + $spine + 0.6 + 1.6 * max([llength $gate_left], 1)}]
    foreach nets [list $gate_left $gate_right] sign {-1 1} {
        foreach net $nets {
            set gate_x($net) [expr {$center + $sign * ($spine + 1.1 + 1.6 * [lsearch $nets $net])}]
            set gate_side($net) $sign
        }
    }

    # rows and buses, bottom to top
    set y $y0
    set buses {}
    set rings {}
    set gates [dict create]
    foreach item $items index [lsearch -all $items *] {
        if {![info exists fets($item)]} {
            lappend buses [list $item $y [expr {$y + $bus_height}]]
            set y [expr {$y + $bus_height}]
            continue
        }
        lassign [dict get $pins $item] drain gate source
        set below [lindex $items [expr {$index - 1}]]
        set above [lindex $items [expr {$index + 1}]]
        if {[lsort [list $below $above]] ne [lsort [list $drain $source]]} {
            error "$item lies between buses $below and $above, not $drain and $source"
        }
        set half_y [expr {[lindex [row_size $item] 1] + 0.3}]
        set row_y [expr {$y + $half_y}]
        set drain_dir [expr {$below eq $drain ? -1 : 1}]
        dict lappend gates $gate [row $item $center $row_y $drain_dir $gate_side($gate)]
        set ring_net [expr {[lindex $fets($item) 0] eq "sg13_lv_pmos" ? "VDD" : "VSS"}]
        set half_x [expr {[lindex [row_size $item] 0] + 0.3}]
        lappend rings [list $ring_net $y [expr {$y + 2 * $half_y}] $half_x $row_y]
        set y [expr {$y + 2 * $half_y}]
    }
    foreach name [array names fets] {
        set drawn [llength [lsearch -all $items $name]]
        if {$drawn && $drawn != [lindex $fets($name) 4]} {
            error "$name has [lindex $fets($name) 4] rows in the table and $drawn in the $style stack"
        }
    }

    # buses, from spine to spine or on to a gate strap of their own net
    foreach bus $buses {
        lassign $bus net y1 y2
        set x1 [expr {$center - $spine}]
        set x2 [expr {$center + $spine}]
        if {[info exists gate_x($net)]} {
            set end [expr {$gate_x($net) + $gate_side($net) * 0.5}]
            if {$gate_side($net) < 0} { set x1 $end } else { set x2 $end }
            rect via2 [expr {$gate_x($net) - 0.5}] $y1 [expr {$gate_x($net) + 0.5}] $y2
            dict lappend gates $net [list $gate_x($net) $y1] [list $gate_x($net) $y2]
        }
        rect m2 $x1 $y1 $x2 $y2
    }

    # tap spines
    set runs {}
    foreach ring $rings {
        lassign $ring net y1 y2
        if {[llength $runs] && [lindex $runs end 0] eq $net} {
            lset runs end 2 $y2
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
                lassign $ring - - - half_x row_y
                rect m1 [expr {$center + $sign * ($half_x - 0.3)}] [expr {$row_y - 0.3}] \
                    [expr {$center + $sign * ($half + 0.5)}] [expr {$row_y + 0.3}]
            }
        }
        if {$net eq "VDD"} {
            rect nwell [expr {$center - $half - 0.4}] [expr {$y1 + 0.1}] \
                [expr {$center + $half + 0.4}] [expr {$y2 - 0.1}]
        }
    }

    # gate straps, fed from each row's gate via
    set straps [dict create]
    foreach {net points} $gates {
        set x $gate_x($net)
        set low 1e9
        set high -1e9
        foreach point $points {
            lassign $point px py
            if {$px != $x} {
                rect m2 $px [expr {$py - 0.2}] [expr {$x + $gate_side($net) * 0.5}] [expr {$py + 0.2}]
                rect via2 [expr {$x - 0.4}] [expr {$py - 0.2}] [expr {$x + 0.4}] [expr {$py + 0.2}]
            }
            set low [expr {min($low, $py - 0.5)}]
            set high [expr {max($high, $py + 0.5)}]
        }
        rect m3 [expr {$x - 0.5}] $low [expr {$x + 0.5}] $high
        dict set straps $net [list $x $low $high]
    }

    # bus straps, nets in turn across the rows
    set slots {}
    for {set turn 0} {$turn < 10} {incr turn} {
        foreach {net count} $strap_nets { if {$turn < $count} { lappend slots $net } }
    }
    set step [expr {2.0 * ($half - 1.0) / [llength $slots]}]
    set columns [dict create]
    foreach net $slots slot [lsearch -all $slots *] {
        set x [expr {$center - $half + 1.0 + ($slot + 0.5) * $step}]
        set x1 [expr {$x - $strap_width / 2.0}]
        set x2 [expr {$x + $strap_width / 2.0}]
        set low 1e9
        set high -1e9
        foreach bus $buses {
            lassign $bus bus_net b1 b2
            if {$bus_net ne $net} continue
            rect via2 $x1 $b1 $x2 $b2
            set low [expr {min($low, $b1)}]
            set high [expr {max($high, $b2)}]
        }
        rect m3 $x1 $low $x2 $high
        dict lappend columns $net [list $x $low $high]
    }

    return [dict create buses $buses straps $straps columns $columns center $center \
        right [expr {2 * $center - $x0}] top $y]
}

proc middle {low high} { return [expr {($low + $high) / 2.0}] }
proc strap {stack net} { return [dict get $stack straps $net] }
proc columns {stack net} { return [dict get $stack columns $net] }
proc bus {stack net} {
    foreach bus [dict get $stack buses] {
        if {[lindex $bus 0] eq $net} { return [lrange $bus 1 2] }
    }
}

# ------------------------------------------------------------------------------
# MIM arrays
# ------------------------------------------------------------------------------
# The kit joins the units of a column. Here a Metal5 bar along the bottom edge
# joins the bottom plates, and TopMetal1 bars across the unit rows join the top
# plates to a spine on the left, which ends in a TopVia1 to a Metal5 foot
# below the array.
proc cap_size {name} {
    global capacitor
    lassign $capacitor($name) unit columns rows
    set pitch [expr {$unit + 1.8}]
    return [list [expr {($columns * $pitch - 0.6) / 2.0}] [expr {($rows * $pitch - 0.6) / 2.0}] $pitch]
}

# array with the left edge of its spine at x0 and its bottom edge at y0
proc cap_array {name x0 y0} {
    global capacitor
    lassign $capacitor($name) unit columns rows
    lassign [cap_size $name] half_w half_h pitch
    set spine [expr {$x0 + 1.0}]
    set x [expr {$spine + 2.0 + $half_w}]
    set y [expr {$y0 + $half_h}]
    device cap_cmim $x $y w $unit l $unit nx $columns ny $rows doports 0

    rect m5 [expr {$x - $half_w}] $y0 [expr {$x + $half_w}] [expr {$y0 + 0.5}]
    for {set row 0} {$row < $rows} {incr row} {
        set row_y [expr {$y + ($row - ($rows - 1) / 2.0) * $pitch}]
        rect m6 [expr {$spine - 1.0}] [expr {$row_y - 1.0}] [expr {$x + $half_w - 1.0}] [expr {$row_y + 1.0}]
    }
    set foot [expr {$y0 - 3.0}]
    rect m6 [expr {$spine - 1.0}] [expr {$foot - 1.0}] [expr {$spine + 1.0}] [expr {$y0 + $pitch / 2.0}]
    centred m5 $spine $foot 1.0 1.0
    vias $spine $foot 5 6
    set bottom [list [expr {$x - $half_w}] [expr {$x + $half_w}] [expr {$y0 + 0.25}]]
    return [dict create foot [list $spine $foot] bottom $bottom right [expr {$x + $half_w}] top [expr {$y0 + 2 * $half_h}]]
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
foreach {name kind fingers width length rows dummies} $mos {
    if {$fingers % $rows} { error "$name: $fingers fingers do not split into $rows rows" }
    set fets($name) [list $kind $fingers $width $length $rows $dummies]
}
set pins [dict create]
foreach {name drain gate source} $connections { dict set pins $name [list $drain $gate $source] }
foreach {name kind width length} $resistors { set resistor($name) [list $kind $width $length] }
foreach {name unit columns rows} $caps { set capacitor($name) [list $unit $columns $rows] }
set styles [dict create {*}[concat {*}[lmap {name bus strap nets left right} $styles {
    list $name [list $bus $strap $nets $left $right]
}]]]
if {[lindex $fets(M1) 4] != [lindex $fets(M2) 4]} { error "M1 and M2 need the same number of rows" }
set output_stack RFOUT
for {set row 0} {$row < [lindex $fets(M1) 4]} {incr row} {
    lappend output_stack {*}[expr {$row % 2 ? {M1 X M2 RFOUT} : {M2 X M1 VSS}}]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Driver stack, a column of Cin, Rfb and Rg, the output stack, and the MIM
# arrays in a row above them.
random seed 1
drc off
cellname rename (UNNAMED) kerpa_core
load kerpa_core

set driver [stack driver 0 0 $driver_stack]
set parts_x [expr {[dict get $driver right] + 4.0}]
lassign [cap_size CIN] cin_half_w cin_half_h
set output [stack output [expr {$parts_x + 2 * $cin_half_w + 9.0}] 0 $output_stack]
set ground_y [middle {*}[bus $output VSS]]

set rfb_x [expr {$parts_x + 3.0 + $cin_half_w}]
set rfb_y [expr {$ground_y + 9.0}]
set cin [cap_array CIN $parts_x [expr {$rfb_y + 8.0}]]

lassign [strap $output VG] vg_x vg_low
set rg_x [expr {$vg_x - 8.0}]
set rg_y [expr {$vg_low - 4.0}]

set cap_y [expr {max([dict get $driver top], [dict get $output top], [dict get $cin top]) + 8.0}]
set cdec [cap_array CDEC 0 $cap_y]
set cc   [cap_array CC [expr {[dict get $cdec right] + 4.0}] $cap_y]
set ccas [cap_array Ccas [expr {max([dict get $cc right] + 4.0, [dict get $output right] + 2.0)}] $cap_y]
set out_y [expr {$cap_y - 5.0}]
set vh_y  [expr {$cap_y - 7.0}]

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------
# The kit's cells have their contact heads at +-(l/2 + 0.28) um on Metal2.
foreach {name x y} [list RFB $rfb_x $rfb_y  Rg $rg_x $rg_y] {
    lassign $resistor($name) kind width length
    device $kind $x $y w $width l $length bar 0
    set head($name) [expr {$length / 2.0 + 0.28}]
}

# ------------------------------------------------------------------------------
# Driver output: inverter drains, Rfb, Cc top plate
# ------------------------------------------------------------------------------
lassign [dict get $cc foot] foot_x foot_y
foreach column [columns $driver out] {
    lassign $column x low high
    wire m3 1.5 $x $high $x $out_y
    vias $x $out_y 3 4
}
wire m4 1.0 [lindex [columns $driver out] 0 0] $out_y $foot_x $out_y $foot_x $foot_y
vias $foot_x $foot_y 4 5
set rfb_top [expr {$rfb_y + $head(RFB)}]
vias $rfb_x $rfb_top 2 4
wire m4 1.0 $rfb_x $rfb_top $rfb_x $out_y $foot_x $out_y

# ------------------------------------------------------------------------------
# Driver input: Cin bottom plate, Rfb, inverter gates
# ------------------------------------------------------------------------------
lassign [strap $driver in] in_x in_low in_high
lassign [dict get $cin bottom] x1 x2 in_y
vias [expr {$x1 + 1.0}] $in_y 4 5
wire m4 1.0 [expr {$x1 + 1.0}] $in_y $in_x $in_y
vias $in_x $in_y 3 4
set rfb_bottom [expr {$rfb_y - $head(RFB)}]
vias $rfb_x $rfb_bottom 2 4
wire m4 1.0 $rfb_x $rfb_bottom $in_x $rfb_bottom
vias $in_x $rfb_bottom 3 4
wire m3 1.0 $in_x [expr {min($in_low, $in_y, $rfb_bottom)}] $in_x [expr {max($in_high, $in_y, $rfb_bottom)}]

# ------------------------------------------------------------------------------
# Header supply: Cdec top plate
# ------------------------------------------------------------------------------
lassign [dict get $cdec foot] foot_x foot_y
wire m4 1.0 $foot_x $foot_y $foot_x $vh_y [lindex [columns $driver vh] end 0] $vh_y
vias $foot_x $foot_y 4 5
foreach column [columns $driver vh] {
    lassign $column x low high
    wire m3 1.5 $x $high $x $vh_y
    vias $x $vh_y 3 4
}

# ------------------------------------------------------------------------------
# Ground: both stacks, Cdec and Ccas bottom plates
# ------------------------------------------------------------------------------
lassign [dict get $ccas foot] foot_x foot_y
set ground_x [expr {$foot_x - 3.5}]
wire m4 3.0 [lindex [columns $driver VSS] 0 0] $ground_y $ground_x $ground_y
foreach column [concat [columns $driver VSS] [columns $output VSS]] {
    vias [lindex $column 0] $ground_y 3 4 1.0
}
lassign [dict get $cdec bottom] x1 x2 bar_y
foreach column [columns $driver VSS] {
    lassign $column x low high
    wire m3 1.5 $x [expr {min($low, $ground_y)}] $x $bar_y
    vias $x $bar_y 3 5
}
lassign [dict get $ccas bottom] x1 x2 bar_y
wire m5 0.5 $ground_x $bar_y $x1 $bar_y
wire m4 3.0 $ground_x $ground_y $ground_x $bar_y
vias $ground_x $bar_y 4 5 1.0

# ------------------------------------------------------------------------------
# Output gate: Cc bottom plate, Rg
# ------------------------------------------------------------------------------
lassign [strap $output VG] vg_x low high
lassign [dict get $cc bottom] x1 x2 bar_y
if {$vg_x < $x1 + 1.0 || $vg_x > $x2 - 1.0} { error "the VG strap at x $vg_x does not reach under Cc" }
wire m3 1.0 $vg_x $high $vg_x $bar_y
vias $vg_x $bar_y 3 5
set rg_top [expr {$rg_y + $head(Rg)}]
wire m2 0.5 $rg_x $rg_top $rg_x [expr {$low + 0.3}] $vg_x [expr {$low + 0.3}]
vias $vg_x [expr {$low + 0.3}] 2 3
set vbf_y [expr {$rg_y - $head(Rg) - 3.0}]
wire m2 0.5 $rg_x [expr {$rg_y - $head(Rg)}] $rg_x $vbf_y

# ------------------------------------------------------------------------------
# Cascode gate: Ccas top plate
# ------------------------------------------------------------------------------
lassign [strap $output VCAS] vcas_x low high
lassign [dict get $ccas foot] foot_x foot_y
wire m3 1.0 $vcas_x $high $vcas_x $foot_y $foot_x $foot_y
vias $foot_x $foot_y 3 5

# ------------------------------------------------------------------------------
# Ports and inner nets
# ------------------------------------------------------------------------------
# Inner nets carry the names of the flat schematic (xpa_x for xpa/X), which the
# project's own extraction keeps.
text RFIN  m5 {*}[dict get $cin foot] 1
text RFOUT m3 [lindex [columns $output RFOUT] 0 0] 1.0 1
text VG    m3 $vg_x [expr {$high + 2.0}] 1
text VBF   m2 $rg_x $vbf_y 1
text VCAS  m3 $vcas_x $foot_y 1
text IBD   m3 [lindex [strap $driver IBD] 0] [middle {*}[lrange [strap $driver IBD] 1 2]] 1
text EN    m3 [lindex [strap $driver EN] 0] [middle {*}[lrange [strap $driver EN] 1 2]] 1
text VDD   m3 [lindex [columns $driver VDD] 0 0] 1.0 1
text VSS   m3 [lindex [columns $output VSS] 0 0] $ground_y 1

set inner [list $output X xpa_x  $driver out xdriver_out  $driver vh xdriver_vh  $driver enb xdriver_enb]
foreach {stack net name} $inner {
    text $name m2 [dict get $stack center] [middle {*}[bus $stack $net]]
}
text xdriver_in m3 $in_x $in_y

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
select top cell
writeall force
gds write kerpa_core.gds
quit -noprompt
