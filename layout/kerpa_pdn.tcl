# ------------------------------------------------------------------------------
# kerpa_pdn.tcl -- Magic layout of the power-down network
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# Width is the device's total width in um, drawn as equal fingers without
# dummies. The logic is too small to need matching, and the release switches
# of the four slices share one finger (4 um by 0.45 um).

#        device     kit cell        fingers  width  length
set shared_mos {
         MINVENP    sg13_lv_pmos    1        1.0    0.13
         MINVENN    sg13_lv_nmos    1        0.5    0.13
         MINVFASTP  sg13_lv_pmos    1        1.0    0.13
         MINVFASTN  sg13_lv_nmos    1        0.5    0.13
         MINVSEG0P  sg13_lv_pmos    1        1.0    0.13
         MINVSEG0N  sg13_lv_nmos    1        0.5    0.13
         MINVSEG1P  sg13_lv_pmos    1        1.0    0.13
         MINVSEG1N  sg13_lv_nmos    1        0.5    0.13
         MINVSEG2P  sg13_lv_pmos    1        1.0    0.13
         MINVSEG2N  sg13_lv_nmos    1        0.5    0.13
         MINVSEG3P  sg13_lv_pmos    1        1.0    0.13
         MINVSEG3N  sg13_lv_nmos    1        0.5    0.13
         MFASTN     sg13_lv_nmos    1        4.0    0.13
         MFASTP     sg13_lv_pmos    4        16.0   0.13
         MCLAMPG    sg13_hv_nmos    1        0.5    4.0
         MOFFN      sg13_hv_nmos    1        1.0    0.45
         MOFFP      sg13_hv_pmos    1        0.5    20.0
         MONP       sg13_hv_pmos    1        0.5    0.45
         MONN       sg13_hv_nmos    1        0.5    0.45
         MOFFHP     sg13_hv_pmos    1        2.0    0.45
         MOFFHN     sg13_hv_nmos    1        1.0    0.45
         MPDCASR    sg13_hv_nmos    1        1.0    0.45
         MPDREF     sg13_hv_nmos    1        1.0    0.45
}

# A slice device is named with # for its segment, and takes fingers/width
# for segments 0 to 3.
#        device     kit cell        length  segment 0  1       2       3
set slice_mos {
         MSHN#A     sg13_hv_nmos    0.45    1/2.0      1/2.0   1/2.0   1/2.0
         MSHN#B     sg13_hv_nmos    0.45    1/2.0      1/2.0   1/2.0   1/2.0
         MSHP#A     sg13_hv_pmos    1.0     1/0.5      1/0.5   1/0.5   1/0.5
         MSHP#B     sg13_hv_pmos    1.0     1/0.5      1/0.5   1/0.5   1/0.5
         MSHF#      sg13_hv_nmos    0.45    1/1.0      1/1.0   1/1.0   1/1.0
         MCLNA#     sg13_hv_nmos    2.0     1/0.5      1/0.5   1/0.5   1/0.5
         MCLNB#     sg13_hv_nmos    2.0     1/0.5      1/0.5   1/0.5   1/0.5
         MCLPA#     sg13_hv_pmos    0.45    1/4.0      1/4.0   1/4.0   1/4.0
         MCLPB#     sg13_hv_pmos    0.45    1/4.0      1/4.0   1/4.0   1/4.0
         MCLIP#     sg13_hv_pmos    0.45    1/2.0      1/2.0   1/2.0   1/2.0
         MCLIN#     sg13_hv_nmos    0.45    1/1.0      1/1.0   1/1.0   1/1.0
         MOPENN#    sg13_hv_nmos    0.45    1/2.0      1/2.0   1/2.0   1/2.0
         MOPENP#    sg13_hv_pmos    1.0     1/1.0      1/1.0   1/1.0   1/1.0
         MSWNA#     sg13_hv_nmos    0.45    1/2.0      1/2.0   1/2.0   1/2.0
         MSWNB#     sg13_hv_nmos    0.45    1/2.0      1/2.0   1/2.0   1/2.0
         MSWPA#     sg13_hv_pmos    0.45    1/1.0      1/1.0   1/1.0   1/1.0
         MSWPB#     sg13_hv_pmos    0.45    1/1.0      1/1.0   1/1.0   1/1.0
         MBUFP#     sg13_hv_pmos    0.45    1/1.2      1/0.6   1/1.2   2/6.0
         MBUFN#     sg13_hv_nmos    0.45    1/0.6      1/0.5   1/0.6   1/3.0
         MGATEP#    sg13_hv_pmos    0.45    1/2.25     1/1.0   1/2.0   3/10.5
         MGATEN#    sg13_hv_nmos    0.45    1/2.25     1/1.0   1/2.0   3/10.5
         MRELP#     sg13_hv_pmos    0.45    10/40.0    4/16.0  8/32.0  42/168.0
         MRELN#     sg13_hv_nmos    0.45    3/12.0     1/4.0   2/8.0   10/40.0
         MCLAMP#    sg13_hv_nmos    0.45    1/1.5      1/0.6   1/1.1   2/6.0
}

# ------------------------------------------------------------------------------
# Connections
# ------------------------------------------------------------------------------
#        device     drain     gate      source    bulk
set connections {
         MINVENP    ENB       EN        VDD       VDD
         MINVENN    ENB       EN        VSS       VSS
         MINVFASTP  FASTB     FAST      VDD       VDD
         MINVFASTN  FASTB     FAST      VSS       VSS
         MINVSEG0P  SEGB0     SEG0      VDD       VDD
         MINVSEG0N  SEGB0     SEG0      VSS       VSS
         MINVSEG1P  SEGB1     SEG1      VDD       VDD
         MINVSEG1N  SEGB1     SEG1      VSS       VSS
         MINVSEG2P  SEGB2     SEG2      VDD       VDD
         MINVSEG2N  SEGB2     SEG2      VSS       VSS
         MINVSEG3P  SEGB3     SEG3      VDD       VDD
         MINVSEG3N  SEGB3     SEG3      VSS       VSS
         MFASTN     VB        FAST      VBF       VSS
         MFASTP     VB        FASTB     VBF       VB
         MCLAMPG    VG        ENB       VSS       VSS
         MOFFN      OFFR      EN        VSS       VSS
         MOFFP      OFFR      VSS       VPA       VPA
         MONP       ONH       OFFR      VPA       VPA
         MONN       ONH       OFFR      VSS       VSS
         MOFFHP     OFFH      ONH       VPA       VPA
         MOFFHN     OFFH      ONH       VSS       VSS
         MPDCASR    VCASR     OFFH      VSS       VSS
         MPDREF     VCASREF   OFFH      VSS       VSS
         MSHN#A     RELHB#    SEG#      VSS       VSS
         MSHN#B     RELH#     SEGB#     VSS       VSS
         MSHP#A     RELHB#    RELH#     VPA       VPA
         MSHP#B     RELH#     RELHB#    VPA       VPA
         MSHF#      RELH#     OFFH      VSS       VSS
         MCLNA#     CLAMPN#   RELHB#    CLAMPS#   VSS
         MCLNB#     CLAMPS#   SWP#      VSS       VSS
         MCLPA#     CLAMPN#   RELHB#    VPA       VPA
         MCLPB#     CLAMPN#   SWP#      VPA       VPA
         MCLIP#     CLAMP#    CLAMPN#   VPA       VPA
         MCLIN#     CLAMP#    CLAMPN#   VSS       VSS
         MOPENN#    CLOPEN#   CLAMP#    VSS       VSS
         MOPENP#    CLOPEN#   CLAMP#    VPA       VPA
         MSWNA#     SWONB#    RELH#     SWS#      VSS
         MSWNB#     SWS#      CLOPEN#   VSS       VSS
         MSWPA#     SWONB#    RELH#     VPA       VPA
         MSWPB#     SWONB#    CLOPEN#   VPA       VPA
         MBUFP#     SWN#      SWONB#    VPA       VPA
         MBUFN#     SWN#      SWONB#    VSS       VSS
         MGATEP#    SWP#      SWN#      VPA       VPA
         MGATEN#    SWP#      SWN#      VSS       VSS
         MRELP#     VCAS#     SWP#      VCASR     VCASR
         MRELN#     VCAS#     SWN#      VCASR     VSS
         MCLAMP#    VCAS#     CLAMP#    VSS       VSS
}

# ------------------------------------------------------------------------------
# Rows and channel
# ------------------------------------------------------------------------------
# The nMOS row lies under a channel of Metal3 tracks and the pMOS row over it.
# Each row stands on rails of its devices' bulk nets, and the terminals on
# the rail net drop outwards to it. TIE:NET leads the rail under it to the
# track of NET. Groups are placed left to right: VDD logic, shared VPA
# logic, then the four slices.
# Each group gives its nMOS row, then its pMOS row.
set groups {
    logic   {MINVENN MINVFASTN MINVSEG0N MINVSEG1N MINVSEG2N MINVSEG3N MFASTN}
            {MINVENP MINVFASTP MINVSEG0P MINVSEG1P MINVSEG2P MINVSEG3P MFASTP TIE:VB}
    off     {MCLAMPG MOFFN MONN TIE:VSS MOFFHN MPDCASR MPDREF}
            {MOFFP MONP MOFFHP TIE:VPA}
    slice   {MRELN# MCLAMP# MGATEN# MBUFN# MSWNB# MSWNA# MOPENN# MCLIN# MCLNB# MCLNA# MSHF# MSHN#B MSHN#A}
            {MRELP# TIE:VCASR MGATEP# MBUFP# MSWPB# MSWPA# MOPENP# MCLIP# MCLPB# MCLPA# MSHP#B MSHP#A TIE:VPA}
}

# Channel tracks, bottom to top, with their widths. Nets on one track must
# not overlap; slice nets (#) repeat in every slice.
set tracks {
         {VSS}                          0.6
         {VPA}                          1.0
         {VCASR}                        1.0
         {OFFH}                         0.3
         {SEG0}                         0.3
         {SEG1}                         0.3
         {SEG2}                         0.3
         {SEG3}                         0.3
         {SEGB0}                        0.3
         {SEGB1}                        0.3
         {SEGB2}                        0.3
         {SEGB3}                        0.3
         {EN VCAS#}                     0.6
         {ENB SWP#}                     0.3
         {FAST OFFR SWN#}               0.3
         {FASTB ONH RELHB#}             0.3
         {VB VG RELH#}                  0.6
         {VBF VCASREF CLAMPN#}          0.6
         {CLAMPS#}                      0.3
         {CLAMP#}                       0.3
         {CLOPEN#}                      0.3
         {SWONB#}                       0.3
         {SWS#}                         0.3
}

set ports {VG VB VBF VCASR VCASREF VCAS0 VCAS1 VCAS2 VCAS3 EN FAST SEG0 SEG1 SEG2 SEG3 VDD VPA VSS}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

foreach {name kind fingers width length} $shared_mos {
    set fets($name) [list $kind $fingers $width $length]
}
foreach {name kind length size0 size1 size2 size3} $slice_mos {
    foreach segment {0 1 2 3} size [list $size0 $size1 $size2 $size3] {
        lassign [split $size /] fingers width
        set fets([string map [list # $segment] $name]) [list $kind $fingers $width $length]
    }
}
foreach {name drain gate source bulk} $connections {
    foreach segment [expr {[string match *#* $name] ? {0 1 2 3} : {-}}] {
        set pins([string map [list # $segment] $name]) [string map [list # $segment] [list $drain $gate $source $bulk]]
    }
}

# Ring half extents, outer edge: the gate via sits 0.65 um past the outer
# column, and the ring clears the gate bar on the channel side.
proc ring_size {name} {
    global fets
    lassign $fets($name) kind fingers width length
    set finger [expr {$width / $fingers}]
    return [list [expr {$fingers * [pitch $length] / 2.0 + 1.45}] [expr {$finger / 2.0 + 1.02}] $finger]
}

proc item_width {item} {
    if {[string match TIE:* $item]} { return 1.0 }
    return [expr {2 * [lindex [ring_size $item] 0]}]
}

proc rail_net {item} {
    global pins
    if {[string match TIE:* $item]} { return [string range $item 4 end] }
    return [lindex $pins($item) 3]
}

# Neighbouring rings of one kind and bulk share their edge. Rails of
# different nets, and lv and hv devices, stand 3.6 um apart, which keeps
# nwells of different nets 2.2 um apart.
proc gap {left right} {
    global fets
    if {[rail_net $left] ne [rail_net $right]} { return 3.6 }
    if {[string match TIE:* $left] || [string match TIE:* $right]} { return 0.3 }
    set kind_left [string range [lindex $fets($left) 0] 0 6]
    return [expr {$kind_left eq [string range [lindex $fets($right) 0] 0 6] ? -0.3 : 3.6}]
}

# Terminal points that drop into the channel, by net: x, y and the metal the
# point is on.
set drops [dict create]
proc drop {net x y layer} {
    global drops
    dict lappend drops $net [list $x $y $layer]
}

# One device with its ring at x, outer ring edge on the rail at rail_y; side
# is +1 for a row under the channel, -1 over it. Terminals on the rail net
# drop to the rail, the others into the channel.
proc place {name x rail_y side} {
    global fets pins
    lassign $fets($name) kind fingers width length
    lassign $pins($name) drain gate source bulk
    lassign [ring_size $name] half_x half_y finger
    set p [pitch $length]
    set y [expr {$rail_y + $side * $half_y}]

    # The generator centres its cell on the bounding box, so the diffusion of
    # a device with one gate bar lies 0.095 um off the origin, away from it.
    set top [expr {$side > 0}]
    device $kind $x [expr {$y + $side * 0.095}] w $finger l $length nf $fingers guard 0 \
        conn_gates [expr {$fingers > 1}] gate_ring 0 topc $top botc [expr {!$top}] \
        viagate 0 viasrc 0 viadrn 0 diffcov 100 doports 0

    # tap ring on the rail
    set types {sg13_lv_nmos {psd psc} sg13_hv_nmos {hvpsd hvpsc} sg13_lv_pmos {nsd nsc} sg13_hv_pmos {hvnsd hvnsc}}
    lassign [dict get $types $kind] diffusion contact
    frame $diffusion $x $y $half_x $half_y 0.3
    frame m1 $x $y $half_x $half_y 0.3
    frame $contact $x $y [expr {$half_x - 0.07}] [expr {$half_y - 0.07}] 0.16
    rect via1 [expr {$x - $half_x + 0.3}] $rail_y [expr {$x + $half_x - 0.3}] [expr {$rail_y + $side * 0.3}]

    # Sources take the even columns, so with an even number of fingers the
    # drain has the inner ones.
    set inset [expr {max(0.0, $finger / 2.0 - 0.25)}]
    for {set column 0} {$column <= $fingers} {incr column} {
        set cx [expr {$x + ($column - $fingers / 2.0) * $p}]
        set net [expr {$column % 2 == 0 ? $source : $drain}]
        if {$net eq $bulk} {
            set vy [expr {$y - $side * $inset}]
            centred via1 $cx $vy 0.15 0.15
            rect m2 [expr {$cx - 0.1}] $vy [expr {$cx + 0.1}] [expr {$rail_y - $side * 0.2}]
        } else {
            drop $net $cx [expr {$y + $side * $inset}] m1
        }
    }

    # gate bar led out past the last column
    set bar [expr {$y + $side * ($finger / 2.0 + 0.22)}]
    set via_x [expr {$x + $fingers * $p / 2.0 + 0.65}]
    rect m1 $x [expr {$bar - 0.08}] $via_x [expr {$bar + 0.08}]
    drop $gate $via_x $bar m1
}

# A row of items from x0; returns the x of each item's centre.
proc place_row {items x0 rail_y side} {
    set x $x0
    set centres {}
    foreach item $items index [lsearch -all $items *] {
        if {$index > 0} { set x [expr {$x + [gap [lindex $items $index-1] $item]}] }
        set half [expr {[item_width $item] / 2.0}]
        set x [expr {$x + $half}]
        lappend centres $x
        if {[string match TIE:* $item]} {
            drop [rail_net $item] $x [expr {$rail_y - $side * 0.2}] m2
        } else {
            place $item $x $rail_y $side
        }
        set x [expr {$x + $half}]
    }
    return $centres
}

# Rails of each run of items on one bulk net, with the nwell of a pMOS run
proc rails {items centres rail_y side} {
    global fets
    set runs {}
    foreach item $items x $centres {
        set half [expr {[item_width $item] / 2.0}]
        set net [rail_net $item]
        set inner [expr {[string match TIE:* $item] ? 0.0 : 2 * [lindex [ring_size $item] 1]}]
        set well [expr {[string match TIE:* $item] ? 0 : [string match *pmos [lindex $fets($item) 0]]}]
        if {[llength $runs] && [lindex $runs end 0] eq $net} {
            lset runs end 2 [expr {$x + $half}]
            lset runs end 3 [expr {max([lindex $runs end 3], $inner)}]
            lset runs end 4 [expr {[lindex $runs end 4] || $well}]
        } else {
            lappend runs [list $net [expr {$x - $half}] [expr {$x + $half}] $inner $well]
        }
    }
    foreach run $runs {
        lassign $run net x1 x2 inner well
        rect m2 $x1 [expr {$rail_y - $side * 0.7}] $x2 [expr {$rail_y + $side * 0.3}]
        if {$well} {
            rect nwell [expr {$x1 - 0.7}] [expr {$rail_y - $side * 0.7}] [expr {$x2 + 0.7}] [expr {$rail_y + $side * ($inner + 0.7)}]
        }
    }
    return $runs
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
random seed 1
drc off
cellname rename (UNNAMED) kerpa_pdn
load kerpa_pdn

# slices from the group template
set layout_groups {}
foreach {group bottom top} $groups {
    if {$group eq "slice"} {
        foreach segment {0 1 2 3} {
            lappend layout_groups slice$segment [string map [list # $segment] $bottom] [string map [list # $segment] $top]
        }
    } else {
        lappend layout_groups $group $bottom $top
    }
}

# row heights from the widest finger in each row
set bottom_height 0
set top_height 0
foreach {group bottom top} $layout_groups {
    foreach item $bottom { if {![string match TIE:* $item]} { set bottom_height [expr {max($bottom_height, 2 * [lindex [ring_size $item] 1])}] } }
    foreach item $top { if {![string match TIE:* $item]} { set top_height [expr {max($top_height, 2 * [lindex [ring_size $item] 1])}] } }
}
set channel_bottom [expr {$bottom_height + 1.0}]
set y $channel_bottom
foreach {nets width} $tracks {
    set track_y($nets) [expr {$y + 0.5 + $width / 2.0}]
    set y [expr {$y + 0.5 + $width}]
}
set channel_top [expr {$y + 1.0}]
set top_rail [expr {$channel_top + $top_height}]

# both rows of each group from one left edge; the next group starts past
# the longer one
set x 0.0
set bottom_items {}
set top_items {}
set bottom_centres {}
set top_centres {}
foreach {group bottom top} $layout_groups {
    set bottom_x [place_row $bottom $x 0.0 1]
    set top_x [place_row $top $x $top_rail -1]
    set group_left($group) $x
    set x [expr {max([lindex $bottom_x end] + [item_width [lindex $bottom end]] / 2.0,
                     [lindex $top_x end] + [item_width [lindex $top end]] / 2.0) + 3.6}]
    set group_right($group) [expr {$x - 3.6}]
    lappend bottom_items {*}$bottom
    lappend top_items {*}$top
    lappend bottom_centres {*}$bottom_x
    lappend top_centres {*}$top_x
}
set bottom_runs [rails $bottom_items $bottom_centres 0.0 1]
set top_runs [rails $top_items $top_centres $top_rail -1]

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# Terminals of the nMOS row drop on Metal2 and those of the pMOS row on
# Metal4, so the two never meet; each lands on its net's Metal3 track.
set track_of [dict create]
foreach {nets width} $tracks {
    foreach net $nets {
        foreach segment [expr {[string match *#* $net] ? {0 1 2 3} : {-}}] {
            dict set track_of [string map [list # $segment] $net] [list $track_y($nets) $width $nets]
        }
    }
}

set spans [dict create]
dict for {net points} $drops {
    if {![dict exists $track_of $net]} { error "net $net has no track" }
    lassign [dict get $track_of $net] ty width row_nets
    set low 1e9
    set high -1e9
    foreach point $points {
        lassign $point px py layer
        if {$py < $ty} {
            if {$layer eq "m1"} { centred via1 $px $py 0.15 0.15 }
            rect m2 [expr {$px - 0.1}] $py [expr {$px + 0.1}] $ty
            centred via2 $px $ty 0.15 0.15
        } else {
            if {$layer eq "m1"} { centred via1 $px $py 0.15 0.15 }
            centred m2 $px $py 0.15 0.25
            centred via2 $px $py 0.15 0.15
            centred m3 $px $py 0.15 0.25
            centred via3 $px $py 0.15 0.15
            rect m4 [expr {$px - 0.1}] $py [expr {$px + 0.1}] $ty
            centred via3 $px $ty 0.15 0.15
        }
        set low [expr {min($low, $px - 0.5)}]
        set high [expr {max($high, $px + 0.5)}]
    }
    rect m3 $low [expr {$ty - $width / 2.0}] $high [expr {$ty + $width / 2.0}]
    dict set spans $net [list $low $high $ty $row_nets]
}

# nets that share a track must leave a gap
dict for {net span} $spans {
    lassign $span low high ty row_nets
    dict for {other other_span} $spans {
        lassign $other_span other_low other_high other_y
        if {$other ne $net && $other_y == $ty && $other_low < $high + 0.5 && $other_high > $low - 0.5} {
            error "tracks of $net and $other overlap"
        }
    }
}

# ------------------------------------------------------------------------------
# Ports and inner nets
# ------------------------------------------------------------------------------
# Every track carries its net's name, the ports as ports. VDD and VSS are
# labelled on their rails.
dict for {net span} $spans {
    lassign $span low high ty
    text $net m3 [middle $low $high] $ty [expr {$net in $ports}]
}
foreach {runs rail_y side} [list $bottom_runs 0.0 1 $top_runs $top_rail -1] {
    foreach run $runs {
        lassign $run net x1 x2
        if {$net in {VDD VSS} && ![dict exists $spans $net]} {
            text $net m2 [middle $x1 $x2] [expr {$rail_y - $side * 0.2}] 1
        }
    }
}

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
select top cell
writeall force
gds write kerpa_pdn.gds
quit -noprompt
