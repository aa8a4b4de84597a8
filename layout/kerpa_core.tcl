# ------------------------------------------------------------------------------
# kerpa_core.tcl -- Magic layout of the driver and output stage
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# Every transistor is one row of equal fingers, with a dummy finger at each
# end where asked. Widths and lengths are in um. Contacts gives the share of
# the finger width (%) that the source and drain contacts cover.
#
# The large devices and MD, which mirrors MP's unit finger, are contacted over
# a third of their width, because facing Metal1 columns 0.21 um apart couple
# about 0.19 fF/um. Fully contacted, the fingers gave 146 fF on the driver
# output and 208 fF on node X in the extraction, against 100 and 120 fF so.
# The silicided diffusion carries the current along the rest of the finger.

#        device  kit cell        fingers  width  length  dummies  contacts
set mos {
         M1      sg13_lv_nmos    220      2.0    0.13    1        34
         M2S0    sg13_hv_nmos    26       4.0    0.45    1        34
         M2S1    sg13_hv_nmos    10       4.0    0.45    1        34
         M2S2    sg13_hv_nmos    20       4.0    0.45    1        34
         M2S3    sg13_hv_nmos    104      4.0    0.45    1        34
         MP      sg13_lv_pmos    140      2.0    0.13    1        34
         MD      sg13_lv_pmos    1        2.0    0.13    1        34
         MN      sg13_lv_nmos    46       2.0    0.13    1        34
         MOFF    sg13_lv_pmos    1        1.0    0.13    0        100
         MENP    sg13_lv_pmos    1        1.0    0.13    0        100
         MENN    sg13_lv_nmos    1        0.5    0.13    0        100
         MCLAMP  sg13_lv_nmos    1        1.0    0.13    0        100
}

#        device  drain   gate   source
set connections {
         M1      X       VG     VSS
         M2S0    RFOUT   VCAS0  X
         M2S1    RFOUT   VCAS1  X
         M2S2    RFOUT   VCAS2  X
         M2S3    RFOUT   VCAS3  X
         MP      out     pg     VDD
         MD      IBD     IBD    VDD
         MN      out     in     VSS
         MOFF    IBD     EN     VDD
         MENP    enb     EN     VDD
         MENN    enb     EN     VSS
         MCLAMP  out     enb    VSS
}

# A segmented row draws its devices as contiguous groups of one unit finger,
# left to right, in one tap ring with dummies at the ring's ends only. The
# devices differ only in their fingers and gate nets.
set segmented {
         M2      {M2S0 M2S1 M2S2 M2S3}
}

#        resistor  kit cell  width  length
set resistors {
         RFB       rppd      4.0    4.0
         RBP       rhigh     0.5    10.0
         Rg        rhigh     1.0    1.35
}

# MIM arrays of square units
#        capacitor  unit side  columns  rows
set caps {
         CIN        18.0       1        1
         CP         40.0       1        1
         CC         23.33      3        3
         CDEC       29.0       2        2
         Ccas0      33.05      1        1
         Ccas1      20.5       1        1
         Ccas2      29.0       1        1
         Ccas3      26.99      3        2
}

# Ccas shares over the output stack, left to right, with their gate nets
set shares {
         Ccas3      VCAS3
         Ccas2      VCAS2
         Ccas1      VCAS1
         Ccas0      VCAS0
}

# A stack lists, bottom to top, the buses and the bands of rows between them.
# A band holds one device, or several side by side, and each device sends its
# drains and sources to the neighbouring bus of the same net.
set driver_stack {IBD {MD MOFF} VDD MP out {MN MCLAMP} VSS MENN enb MENP VDD}
set output_stack {RFOUT M2 X M1 VSS}

# Bus heights (a default and exceptions by net), nets with a Metal3 overlay
# along the bus, and side straps (Metal3) with their widths, inner first.
# A gate is led to the strap of its net; a bus reaches the strap of its net.
# The gate straps of a segmented row stand innermost, the strap of the
# segment nearest them first.
#        stack   bus  exceptions                 overlay      left              right
set styles {
         output  3.0  {RFOUT 4.5 VSS 4.5}        {RFOUT VSS}  {VG 1.0}          {VCAS3 1.0 VCAS2 1.0 VCAS1 1.0 VCAS0 1.0}
         driver  1.5  {out 2.0 VDD 2.0 VSS 2.0}  {}           {in 1.0 pg 1.0}   {enb 1.0 EN 1.0 VSS 2.0 VDD 2.0}
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
read_tables

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Left to right: Cin over Cp, Rbp and Rfb beside the driver's gate straps,
# the driver under Cdec, Cc, and the output stack under the Ccas shares. The
# driver output leaves its stack on its own bus at both ends, to Rfb and to
# Cc, and the core's ground runs on Metal4 below Cc.
random seed 1
drc off
cellname rename (UNNAMED) kerpa_core
load kerpa_core

set driver [stack driver 0 0 $driver_stack]
set out_y [middle {*}[bus $driver out]]
set ground_y [expr {$out_y - 3.5}]

set cc [cap_array CC [expr {[dict get $driver right] + 3.0}] [expr {$out_y + 3.0}] left]
set output_x [expr {[dict get $cc right] + 3.0}]
set output [stack output $output_x [expr {$ground_y - [offset output $output_stack VSS]}] $output_stack]

# ------------------------------------------------------------------------------
# Driver input, feedback and pMOS gate bias
# ------------------------------------------------------------------------------
lassign [strap $driver in] in_x in_low in_high
lassign [strap $driver pg] pg_x pg_low pg_high
set rfb_x [expr {$pg_x - 0.5 - 1.0 - 3.02}]
set rfb_y [expr {$out_y - [head RFB]}]
resistor RFB $rfb_x $rfb_y
set rbp_x [expr {$rfb_x - 3.02 - 1.0 - 1.27}]
set ibd_y [middle {*}[bus $driver IBD]]
set rbp_y [expr {$ibd_y + [head RBP]}]
resistor RBP $rbp_x $rbp_y

set cp [cap_array CP [expr {$rbp_x - 1.27 - 2.0 - [cap_width CP]}] -1.5 right]
set cin_x [expr {[lindex [dict get $cp foot] 0] - 6.0 - [cap_width CIN]}]
set cin [cap_array CIN $cin_x [expr {[dict get $cp top] + 7.0}] left]

# Rfb: out from the bus, in to its strap
lassign [bus $driver out] y1 y2
rect m2 [spine_edge $driver -1] $y1 [expr {$pg_x - 1.0}] $y2
wire m2 1.0 [expr {$pg_x - 1.0}] $out_y $rfb_x $out_y
set rfb_bottom [expr {$rfb_y - [head RFB]}]
wire m2 0.5 $rfb_x $rfb_bottom $in_x $rfb_bottom
centred via2 $in_x $rfb_bottom 0.4 0.2

# Rbp: IBD from the bus, pg over Rfb on Metal4
lassign [bus $driver IBD] y1 y2
rect m2 [spine_edge $driver -1] $y1 [expr {$rbp_x + 1.0}] $y2
wire m2 0.3 [expr {$rbp_x + 1.0}] $ibd_y $rbp_x $ibd_y
set rbp_top [expr {$rbp_y + [head RBP]}]
vias $rbp_x $rbp_top 2 4 0.4
wire m4 0.5 $rbp_x $rbp_top $pg_x $rbp_top
vias $pg_x $rbp_top 3 4 0.5

# Cp: bottom plate on pg, top plate and Cin's bottom plate on in
lassign [dict get $cp bar] x1 x2 cp_bar
lassign [dict get $cp foot] cp_spine cp_foot
wire m3 1.0 $pg_x [expr {$cp_bar - 0.5}] $pg_x [expr {max($pg_high, $rbp_top + 0.5)}]
vias $pg_x $cp_bar 3 5
wire m5 0.5 $x1 $cp_bar $pg_x $cp_bar
wire m3 1.0 $in_x [expr {$cp_foot - 0.5}] $in_x $in_high
vias $in_x $cp_foot 3 4
wire m4 1.0 $in_x $cp_foot $cp_spine $cp_foot
vias $cp_spine $cp_foot 4 5 1.5
lassign [dict get $cin bar] x1 x2 cin_bar
wire m5 0.5 $x1 $cin_bar $cp_spine $cin_bar
wire m6 2.0 $cp_spine $cp_foot $cp_spine $cin_bar
vias $cp_spine $cin_bar 5 6

# ------------------------------------------------------------------------------
# Driver output to Cc
# ------------------------------------------------------------------------------
lassign [dict get $cc foot] cc_spine cc_foot
lassign [bus $driver out] y1 y2
rect m2 [spine_edge $driver 1] $y1 $cc_spine $y2
vias $cc_spine $out_y 2 5 2.0

# ------------------------------------------------------------------------------
# Supplies of the driver: Cdec over the stack
# ------------------------------------------------------------------------------
lassign [strap $driver VDD] vdd_x vdd_low vdd_high vdd_width
lassign [strap $driver VSS] vss_x vss_low vss_high vss_width
set cdec_width [cap_width CDEC]
set cdec [cap_array CDEC [expr {$vdd_x - $cdec_width + 1.45}] [expr {[dict get $driver top] + 4.0}] right]
lassign [dict get $cdec foot] cdec_spine cdec_foot
lassign [dict get $cdec bar] x1 x2 cdec_bar
wire m3 $vdd_width $vdd_x $vdd_low $vdd_x $cdec_foot
vias $vdd_x $cdec_foot 3 5 $vdd_width
wire m3 $vss_width $vss_x [expr {$ground_y - 1.5}] $vss_x $cdec_bar
vias $vss_x $cdec_bar 3 5 $vss_width

# ------------------------------------------------------------------------------
# Ground: driver VSS strap to the output stack's VSS bus
# ------------------------------------------------------------------------------
lassign [bus $output VSS] y1 y2
set ground_right [expr {[spine_edge $output 1] - 1.0}]
rect m4 [expr {$vss_x - $vss_width / 2.0}] [expr {$ground_y - 1.5}] [spine_edge $output -1] [expr {$ground_y + 1.5}]
rect m4 [spine_edge $output -1] $y1 $ground_right $y2
rect via3 [expr {[dict get $output center] - [dict get $output half] + 0.5}] $y1 \
    [expr {[dict get $output center] + [dict get $output half] - 0.5}] $y2
centred via3 $vss_x $ground_y [expr {$vss_width / 2.0}] 1.5

# ------------------------------------------------------------------------------
# Cascode gates: Ccas shares over the output stack
# ------------------------------------------------------------------------------
# The shares stand in one row from the left edge of the stack, and a Metal5
# bar joins their bottom plates, fed from the VSS bus. Each top plate is led
# from its foot on a Metal4 track of its own to the strap of its gate. A share
# further from its strap gets a lower track, so no foot drops across the
# track of another share.
set stack_top [dict get $output top]
set share_count [expr {[llength $shares] / 2}]
set ccas_y [expr {$stack_top + 1.5 * $share_count + 4.5}]
set x [dict get $output left]
foreach {name net} $shares {
    set share($name) [cap_array $name $x $ccas_y right]
    set x [expr {[dict get $share($name) right] + 2.0}]
}
lassign [dict get $share([lindex $shares 0]) bar] ccas_left - ccas_bar
lassign [dict get $share([lindex $shares end-1]) bar] - ccas_right
wire m5 0.5 $ccas_left $ccas_bar $ccas_right $ccas_bar

lassign [bus $output VSS] vss_bottom
set x1 [expr {[dict get $output center] - [dict get $output half] + 2.0}]
set x2 [expr {[dict get $output center] + [dict get $output half] - 2.0}]
foreach fraction {0.15 0.5 0.85} {
    set x [expr {$x1 + $fraction * ($x2 - $x1)}]
    wire m3 3.0 $x $vss_bottom $x $ccas_bar
    vias $x $ccas_bar 3 5 3.0
}

set order [lsort -real -decreasing -index 2 [lmap {name net} $shares {
    list $name $net [expr {abs([lindex [dict get $share($name) foot] 0] - [lindex [strap $output $net] 0])}]
}]]
foreach item $order index [lsearch -all $order *] {
    lassign $item name net
    lassign [dict get $share($name) foot] foot_x foot_y
    lassign [strap $output $net] strap_x strap_low
    set track($net) [expr {$stack_top + 1.0 + 1.5 * $index}]
    vias $foot_x $foot_y 4 5 1.0
    wire m4 1.0 $foot_x $foot_y $foot_x $track($net) $strap_x $track($net)
    rect m3 [expr {$strap_x - 0.5}] $strap_low [expr {$strap_x + 0.5}] $track($net)
    vias $strap_x $track($net) 3 4 1.0
}

# ------------------------------------------------------------------------------
# Output gate: Cc bottom plate, Rg
# ------------------------------------------------------------------------------
lassign [strap $output VG] vg_x vg_low vg_high
lassign [dict get $cc bar] x1 x2 cc_bar
wire m3 1.0 $vg_x $vg_low $vg_x $cc_bar
vias $vg_x $cc_bar 3 5
wire m5 0.5 $x2 $cc_bar $vg_x $cc_bar

set gate_y [expr {$vg_high - 0.5}]
set rg_x [expr {$vg_x - 0.5 - 1.0 - 1.52}]
set rg_y [expr {$gate_y - [head Rg]}]
resistor Rg $rg_x $rg_y
wire m2 0.4 $rg_x $gate_y $vg_x $gate_y
set vbf_y [expr {$rg_y - [head Rg] - 3.0}]
wire m2 0.5 $rg_x [expr {$rg_y - [head Rg]}] $rg_x $vbf_y

# ------------------------------------------------------------------------------
# Ports and inner nets
# ------------------------------------------------------------------------------
# Inner nets carry the names of the flat schematic (xpa_x for xpa/X), which the
# project's own extraction keeps.
set output_center [dict get $output center]
text RFIN  m5 {*}[dict get $cin foot] 1
text RFOUT m3 $output_center [middle {*}[bus $output RFOUT]] 1
text VG    m3 $vg_x [expr {$cc_bar - 1.0}] 1
text VBF   m2 $rg_x $vbf_y 1
foreach net {VCAS0 VCAS1 VCAS2 VCAS3} {
    lassign [strap $output $net] strap_x strap_low
    text $net m3 $strap_x [middle $strap_low $track($net)] 1
}
text IBD   m2 [dict get $driver center] $ibd_y 1
text EN    m3 [lindex [strap $driver EN] 0] [middle {*}[lrange [strap $driver EN] 1 2]] 1
text VDD   m3 $vdd_x [middle $vdd_low $vdd_high] 1
text VSS   m3 $output_center [middle {*}[bus $output VSS]] 1

text xpa_x        m2 $output_center [middle {*}[bus $output X]]
text xdriver_out  m2 [dict get $driver center] $out_y
text xdriver_enb  m2 [dict get $driver center] [middle {*}[bus $driver enb]]
text xdriver_in   m3 $in_x [middle $in_low $in_high]
text xdriver_pg   m3 $pg_x [middle $pg_low $pg_high]

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
select top cell
writeall force
gds write kerpa_core.gds
quit -noprompt
