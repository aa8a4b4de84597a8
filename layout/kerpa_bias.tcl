# ------------------------------------------------------------------------------
# kerpa_bias.tcl -- Magic layout of the replica bias and VCAS regulator
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# Each device is drawn in unit fingers of its row, so the fingers here are
# the schematic's width divided by the unit width. Widths and lengths are in
# um. Contacts gives the share of the finger width (%) that the source and
# drain contacts cover.
#
# The replicas of M1 and M2 copy the core's fingers, contacted over a third
# of their width. The pass row is contacted so too, which keeps its source
# columns away from the DRIVE gate bars, and the input pair over half, so
# that the gate vias on its bar clear the contacts.

#        device    kit cell        fingers  width  length  dummies  contacts
set mos {
         MENP      sg13_lv_pmos    1        1.0    0.13    0        100
         MENN      sg13_lv_nmos    1        0.5    0.13    0        100
         MPOFF     sg13_lv_pmos    1        0.5    0.13    0        100
         MREFOFF   sg13_lv_nmos    1        0.5    0.13    0        100
         MDXOFF    sg13_lv_nmos    1        0.5    0.13    0        100
         MREF      sg13_lv_nmos    2        1.0    2.0     1        100
         MIBD      sg13_lv_nmos    4        1.0    2.0     1        100
         MFEED     sg13_lv_nmos    2        1.0    2.0     1        100
         MVREF     sg13_lv_nmos    1        1.0    2.0     1        100
         MBLEED    sg13_lv_nmos    7        1.0    2.0     1        100
         MPDIODE   sg13_lv_pmos    2        2.0    1.0     1        100
         MPREP     sg13_lv_pmos    20       2.0    1.0     1        100
         MREP      sg13_lv_nmos    8        2.0    0.13    1        34
         MREPLV    sg13_lv_nmos    8        2.0    0.13    1        34
         MREFLV    sg13_lv_nmos    8        2.0    0.13    1        34
         MREPHV    sg13_hv_nmos    8        4.0    0.45    1        34
         MREFHV    sg13_hv_nmos    8        4.0    0.45    1        34
         MINX      sg13_lv_pmos    6        4.0    0.2     1        50
         MINREF    sg13_lv_pmos    6        4.0    0.2     1        50
         MVCAS     sg13_hv_nmos    1        2.0    0.45    1        100
         MHDIODE   sg13_hv_pmos    2        2.0    1.0     1        100
         MHSRC     sg13_hv_pmos    8        2.0    1.0     1        100
         MFB       sg13_lv_nmos    1        0.8    1.0     0        100
         MFBCAS    sg13_hv_nmos    3        4.0    0.45    1        100
         MTAIL     sg13_hv_pmos    8        1.0    1.0     1        100
         MCASP     sg13_hv_pmos    2        1.0    1.0     1        100
         MDX       sg13_lv_nmos    2        4.0    0.5     1        100
         MSINK     sg13_lv_nmos    4        4.0    0.5     1        100
         MDREF     sg13_lv_nmos    2        4.0    0.5     1        100
         MPUSHN    sg13_lv_nmos    2        4.0    0.5     1        100
         MSINKC    sg13_hv_nmos    8        4.0    0.45    1        100
         MPUSHC    sg13_hv_nmos    4        4.0    0.45    1        100
         MCASH     sg13_hv_nmos    1        4.0    0.45    1        100
         MCASL     sg13_lv_nmos    1        0.3    2.0     0        100
         MPUSHD    sg13_hv_pmos    1        4.0    0.45    1        100
         MPUSH     sg13_hv_pmos    1        4.0    0.45    1        100
         MDRIVE    sg13_hv_pmos    8        4.0    0.45    1        34
         MPASS     sg13_hv_pmos    40       4.0    0.45    1        34
         MSENSE    sg13_hv_pmos    9        4.0    0.45    1        34
         MBLEEDC   sg13_hv_nmos    2        4.0    0.45    1        100
}

#        device    drain     gate      source
set connections {
         MENP      ENB       EN        VDD
         MENN      ENB       EN        VSS
         MPOFF     PGATE     EN        VDD
         MREFOFF   IREF      ENB       VSS
         MDXOFF    DX        ENB       VSS
         MREF      IREF      IREF      VSS
         MIBD      IBD       IREF      VSS
         MFEED     PGATE     IREF      VSS
         MVREF     HVCAS     IREF      VSS
         MBLEED    BLEED     IREF      VSS
         MPDIODE   PGATE     PGATE     VDD
         MPREP     VB        PGATE     VDD
         MREP      VB        VB        VSS
         MREPLV    XR        VB        VSS
         MREFLV    XREF      VB        VSS
         MREPHV    VPA       VCASFB    XR
         MREFHV    VPA       VCASREF   XREF
         MINX      DX        XR        TAIL
         MINREF    DREF      XREF      TAIL
         MVCAS     HVGATE    VDD       HVCAS
         MHDIODE   HVGATE    HVGATE    VPA
         MHSRC     VCASREF   HVGATE    VPA
         MFB       FBCAS     XREF      VSS
         MFBCAS    VCASREF   VDD       FBCAS
         MTAIL     TAIL      HVGATE    VPA
         MCASP     CASCODE   HVGATE    VPA
         MDX       DX        DX        VSS
         MSINK     SINK      DX        VSS
         MDREF     DREF      DREF      VSS
         MPUSHN    PUSHSINK  DREF      VSS
         MSINKC    DRIVE     CASCODE   SINK
         MPUSHC    PUSH      CASCODE   PUSHSINK
         MCASH     CASCODE   CASCODE   CASLOW
         MCASL     CASLOW    CASLOW    VSS
         MPUSHD    PUSH      PUSH      VPA
         MPUSH     DRIVE     PUSH      VPA
         MDRIVE    DRIVE     DRIVE     VPA
         MPASS     VCASR     DRIVE     VPA
         MSENSE    TAIL      DRIVE     VPA
         MBLEEDC   VCASR     VDD       BLEED
}

# Matched groups, one row each, with their finger order left to right. The
# devices of a pair are placed about one centre; a mirror's diode takes the
# middle or both ends of its row.
#        row       devices by letter                                pattern
set interleaved {
         MIRROR    {V MVREF B MBLEED I MIBD F MFEED R MREF}          {V BB II FF RR BB II BB B}
         DXROW     {D MDX S MSINK}                                  {D SSSS D}
         DREFROW   {D MDREF P MPUSHN}                               {D PP D}
         REPLV     {A MREPLV B MREFLV}                              {A BB AA BB AA BB AA BB A}
         REPHV     {A MREPHV B MREFHV}                              {A BB AA BB AA BB AA BB A}
         INPAIR    {A MINX B MINREF}                                {A BB AA BB AA BB A}
         PREP      {D MPDIODE P MPREP}                              {D PPPPPPPPPPPPPPPPPPPP D}
         HDIODE    {D MHDIODE S MHSRC}                              {D SSSSSSSS D}
         TAILROW   {C MCASP T MTAIL}                                {C TTTTTTTT C}
         PASSROW   {S MSENSE P MPASS D MDRIVE}                      {S SS PP PP PP PP PP SS PP PP PP PP PP DD DD DD DD PP PP PP PP PP SS PP PP PP PP PP SS}
         PUSHROW   {D MPUSHD P MPUSH}                               {D P}
}

#        resistor  kit cell  width  length
set resistors {
         RF        rhigh     2.0    1.0
         RZ        rppd      2.0    5.9
}

#        capacitor  unit side  columns  rows
set caps {
         CF         62.0       1        1
         CC         58.0       1        1
         CREF       26.0       1        1
}

# Tap rings of neighbouring rows in a band share their frames.
set ring_gap -0.3

# A stack lists, bottom to top, the buses, the bands of rows and the groups
# of tracks between them (see draw.tcl).
set regulator_stack {
    VSS
    {MENN MDXOFF DXROW DREFROW MCASL}
    {DX EN ENB DREF SINK PUSHSINK CASLOW | SINK PUSHSINK CASLOW}
    {MSINKC MPUSHC MCASH}
    {DRIVE PUSH CASCODE | DRIVE PUSH VCASR TAIL}
    {PASSROW PUSHROW}
    VPA
}
set mirror_stack {
    VSS
    {MREFOFF MIRROR MFB}
    {ENB IREF IBD PGATE XREF HVCAS BLEED FBCAS | HVCAS BLEED FBCAS}
    {MVCAS MBLEEDC MFBCAS}
    {VDD HVGATE VCASR VCASREF | HVGATE VCASREF TAIL CASCODE}
    {HDIODE TAILROW}
    VPA
}
set input_stack   {{DX DREF} INPAIR TAIL}
set replica_stack {VSS {MREP REPLV} {VB XR XREF | XR XREF} REPHV VPA}
set supply_stack  {VDD {MENP MPOFF PREP} {ENB EN PGATE VB}}

#        stack      bus  exceptions  overlays  left                                    right
set styles {
         regulator  2.0  {}          {}        {DREF 0.6 EN 0.6 ENB 0.6 DX 0.6}         {VCASR 1.0 TAIL 0.6 CASCODE 0.6 VPA 2.0}
         mirror     2.0  {}          {}        {ENB 0.6 IREF 0.6 IBD 0.6 PGATE 0.6 XREF 0.6}  {VDD 1.0 VCASR 1.0 VCASREF 0.6 TAIL 0.6 CASCODE 0.6 VPA 2.0}
         input      1.5  {}          {}        {XR 0.6 XREF 0.6}                        {DREF 0.6 TAIL 0.6 DX 0.6}
         replica    2.0  {}          {}        {VCASFB 0.6 XR 0.6 VB 0.6}               {VCASREF 0.6 XREF 0.6 VPA 2.0}
         supply     2.0  {}          {}        {ENB 0.6 EN 0.6}                         {PGATE 0.6 VB 0.6 VDD 1.0}
}

# Metal4 trunks over the stacks, bottom to top, with their widths. Every
# strap of a trunk's net rises to it. The quiet nets stand between the nodes
# of the regulator's loop.
set trunks {
         XR 0.5  VB 0.5  XREF 0.5  PGATE 0.5  EN 0.5  TAIL 0.5  VDD 1.0
         CASCODE 0.5  ENB 0.5  VCASREF 0.5  VPA 2.0  VCASR 1.0
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
read_tables

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The replica, the input pair, the regulator and the mirrors stand side by
# side, and the supply stack over the mirrors between their straps. The
# input pair's drains face the regulator's diodes at the same height, joined
# by short Metal4 jumpers. Every other strap rises to the trunks over the
# stacks. The MIM capacitors lie over the block, their bottom plates fed from
# the ground buses below them.
random seed 1
drc off
cellname rename (UNNAMED) kerpa_bias
load kerpa_bias

set replica [stack replica 0 0 $replica_stack]
set input_x [expr {[dict get $replica right] + 1.4}]
set regulator_x [expr {$input_x + [lindex [stack_width input $input_stack] 0] + 1.4}]
set regulator [stack regulator $regulator_x 0 $regulator_stack]
set mirror [stack mirror [expr {[dict get $regulator right] + 1.4}] 0 $mirror_stack]

lassign [strap $regulator DX] - dx_low
set input [stack input $input_x [expr {$dx_low - 1.0}] $input_stack]
foreach net {DX DREF} {
    lassign [strap $regulator $net] x2 low2 high2
    lassign [strap $input $net] x1 low1 high1
    set y [middle $low2 $high2]
    rect m3 [expr {$x1 - 0.3}] [expr {min($low1, $y - 0.3)}] [expr {$x1 + 0.3}] [expr {max($high1, $y + 0.3)}]
    wire m4 0.4 $x1 $y $x2 $y
    centred via3 $x1 $y 0.2 0.15
    centred via3 $x2 $y 0.2 0.15
}

set width [lindex [stack_width supply $supply_stack] 0]
set supply [stack supply [expr {[dict get $mirror center] - $width / 2.0 - 0.6}] [expr {[dict get $mirror top] + 2.5}] $supply_stack]
set stacks [list $replica $regulator $mirror $input $supply]

# ------------------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------------------
set trunk_y [expr {max([dict get $regulator top], [dict get $input top], [dict get $supply top]) + 1.5}]
foreach {net width} $trunks {
    set trunk($net) [expr {$trunk_y + $width / 2.0}]
    set trunk_y [expr {$trunk_y + $width + 0.6}]
}
foreach {net width} $trunks {
    set xs {}
    foreach stack $stacks {
        if {![dict exists $stack straps $net]} continue
        lassign [strap $stack $net] x low high strap_width
        set half [expr {$strap_width / 2.0}]
        rect m3 [expr {$x - $half}] $high [expr {$x + $half}] [expr {$trunk($net) + $width / 2.0}]
        rect via3 [expr {$x - $half + 0.05}] [expr {$trunk($net) - $width / 2.0 + 0.05}] \
            [expr {$x + $half - 0.05}] [expr {$trunk($net) + $width / 2.0 - 0.05}]
        lappend xs [expr {$x - $half}] [expr {$x + $half}]
    }
    set xs [lsort -real $xs]
    set trunk_left($net) [lindex $xs 0]
    rect m4 [lindex $xs 0] [expr {$trunk($net) - $width / 2.0}] [lindex $xs end] [expr {$trunk($net) + $width / 2.0}]
}
set block_top [expr {$trunk_y - 0.6}]

# ------------------------------------------------------------------------------
# Grounds
# ------------------------------------------------------------------------------
# The regulator and the mirrors share one VSS bus. The replica's own bus,
# with the sources of MREP, MREPLV and MREFLV and Cf's bottom plate, is a
# Kelvin ground that the level above joins to M1's source bus by a strap of
# its own. Here the two pieces meet only through the substrate.
lassign [bus $regulator VSS] vss_low vss_high
rect m2 [spine_edge $regulator 1] $vss_low [spine_edge $mirror -1] $vss_high

proc plate_vias {stack x1 x2} {
    lassign [bus $stack VSS] low high
    set x1 [expr {max($x1, [spine_edge $stack -1]) + 1.0}]
    set x2 [expr {min($x2, [spine_edge $stack 1]) - 1.0}]
    for {set x $x1} {$x <= $x2} {set x [expr {$x + 4.0}]} {
        vias $x [middle $low $high] 2 5 1.0
    }
}

# ------------------------------------------------------------------------------
# Cf and Rf
# ------------------------------------------------------------------------------
# Cf's top plate reaches Rf's lower head on a stack of vias under its foot;
# Rf's upper head joins the VB strap of the replica.
set cap_y [expr {$vss_low - 0.5}]
set cf [cap_array CF [expr {[dict get $replica left] - 2.5}] $cap_y left]
lassign [dict get $cf foot] cf_spine cf_foot
lassign [dict get $cf bar] cf_left cf_right
plate_vias $replica $cf_left $cf_right

set rf_y [expr {$cf_foot - 0.6 + [head RF]}]
resistor RF $cf_spine $rf_y
vias $cf_spine [expr {$cf_foot - 0.6}] 2 5
lassign [strap $replica VB] vb_x vb_low
set rf_top [expr {$rf_y + [head RF]}]
wire m2 0.4 $cf_spine $rf_top $vb_x $rf_top
rect m3 [expr {$vb_x - 0.3}] [expr {$rf_top - 0.2}] [expr {$vb_x + 0.3}] $vb_low
centred via2 $vb_x $rf_top 0.2 0.15

# ------------------------------------------------------------------------------
# CC and Rz
# ------------------------------------------------------------------------------
# Rz stands under the regulator's VCASR strap, clear of its spine, and its
# lower head drops on Metal3 across the ground bus to CC's foot.
lassign [strap $regulator VCASR] vcasr_x vcasr_low
set rz_x [expr {[spine_edge $regulator 1] + 2.5}]
set rz_y [expr {$vss_high + 1.0 + [head RZ]}]
resistor RZ $rz_x $rz_y
set rz_top [expr {$rz_y + [head RZ]}]
set rz_bottom [expr {$rz_y - [head RZ]}]
wire m2 0.4 $rz_x $rz_top $vcasr_x $rz_top
rect m3 [expr {$vcasr_x - 0.5}] [expr {$rz_top - 0.2}] [expr {$vcasr_x + 0.5}] $vcasr_low
centred via2 $vcasr_x $rz_top 0.2 0.15

set cc [cap_array CC [expr {$rz_x - 1.0}] $cap_y left]
lassign [dict get $cc foot] cc_spine cc_foot
lassign [dict get $cc bar] cc_left cc_right
plate_vias $mirror $cc_left $cc_right
centred via2 $rz_x $rz_bottom 0.2 0.15
wire m3 0.5 $rz_x $rz_bottom $rz_x $cc_foot
vias $rz_x $cc_foot 3 5

# ------------------------------------------------------------------------------
# Cref
# ------------------------------------------------------------------------------
# Cref's foot joins the mirrors' VCASREF strap, led down past the stack.
set cref [cap_array CREF [expr {[dict get $cc right] + 2.0}] $cap_y right]
lassign [dict get $cref foot] cref_spine cref_foot
lassign [dict get $cref bar] cref_left cref_right
plate_vias $mirror $cref_left $cref_right
lassign [strap $mirror VCASREF] vcasref_x vcasref_low
rect m3 [expr {$vcasref_x - 0.3}] [expr {$cref_foot - 0.3}] [expr {$vcasref_x + 0.3}] $vcasref_low
vias $vcasref_x $cref_foot 3 4 0.5
wire m4 0.5 $vcasref_x $cref_foot $cref_spine $cref_foot
vias $cref_spine $cref_foot 4 5

# ------------------------------------------------------------------------------
# Ports and inner nets
# ------------------------------------------------------------------------------
set left [dict get $replica left]
foreach net {VPA VDD VCASR VCASREF VB EN} {
    text $net m4 [expr {$trunk_left($net) + 0.3}] $trunk($net) 1
}
foreach {stack net} [list $mirror IREF $mirror IBD $replica VCASFB] {
    lassign [strap $stack $net] x low high
    text $net m3 $x [middle $low $high] 1
}
text VBF m2 $cf_spine [expr {$cf_foot - 0.6}] 1
text VSS m2 [dict get $regulator center] [middle $vss_low $vss_high] 1
text VSS m2 [dict get $replica center] [middle {*}[bus $replica VSS]] 1

# FAST is a port of the schematic that no device uses.
centred m3 [expr {$left + 1.0}] [expr {$block_top + 1.0}] 0.3 0.3
text FAST m3 [expr {$left + 1.0}] [expr {$block_top + 1.0}] 1

# inner nets under their schematic names, on a track or strap of their own
foreach {stack net} [list $replica XR $replica XREF $input DX $input DREF $input TAIL $supply PGATE $supply ENB \
        $regulator CASCODE] {
    lassign [strap $stack $net] x low high
    text $net m3 $x [middle $low $high]
}
foreach {stack net} [list $regulator DRIVE $regulator PUSH $regulator SINK $regulator PUSHSINK $regulator CASLOW \
        $mirror HVGATE $mirror HVCAS $mirror BLEED $mirror FBCAS] {
    lassign [track $stack $net] y x1 x2
    text $net m3 [middle $x1 $x2] $y
}
text CCZ m2 $rz_x $rz_bottom

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
select top cell
writeall force
gds write kerpa_bias.gds
quit -noprompt
