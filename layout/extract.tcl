# ------------------------------------------------------------------------------
# extract.tcl -- capacitance extraction of a leaf, parallel fingers merged
# ------------------------------------------------------------------------------
# Run by Magic in build/pex/CELL on the GDS that make layout writes, so the
# resistor layers added after Magic are in. CELL and SCHEMATIC come from the
# environment.

set cell $env(CELL)
drc off
crashbackups stop
gds read ../../layout/$cell.gds
load $cell
select top cell
expand

# Extracted from the hierarchy, the tap rings drawn in the top cell lend their
# junction area to the wrong device terminals. The flat copy does not.
flatten ${cell}_flat
load ${cell}_flat

# ------------------------------------------------------------------------------
# Extract
# ------------------------------------------------------------------------------
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o $cell.raw.spice

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
# Ports in the schematic's order.
#
# The MOS instances keep the kit's default pre_layout=1. With it the model
# adds its own estimate of the fringe from the gate to the contacts, 77 fF
# gate to drain and 92 fF gate to source on M1 at typ with 0.6 V on gate and
# drain. Magic does not extract that fringe, because contacts are no
# conductors in its capacitance rules. What it does extract between the gate
# and drain of M1 (VG to X) is 9 fF, which is counted twice.
set schematic [open $env(SCHEMATIC) r]
if {![regexp -line "^\\.subckt $cell (.*)\$" [read $schematic] -> ports]} { error "no .subckt $cell in $env(SCHEMATIC)" }
close $schematic

set input [open $cell.raw.spice r]
set text [read $input]
close $input
foreach port $ports {
    if {![regexp "\[ \n\]$port\[ \n\]" $text]} { error "port $port is not in the extracted netlist" }
}

proc number {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set suffix [string index $value end]
    if {[dict exists $scale $suffix]} { return [expr {[string range $value 0 end-1] * [dict get $scale $suffix]}] }
    return [expr {double($value)}]
}

# Magic writes one device a finger. The fingers of a device are merged into
# one instance as the schematic writes it, with w their sum, ng their count
# and the junction areas and perimeters summed on each net, because copies
# made with m share one mismatch draw and the kit's model applies its gate
# resistance and fringe per instance. Dummies, whose four terminals are one
# net, are left out.
set order {}
set lines {}
foreach line [split $text "\n"] {
    if {[string match "+*" $line]} { error "continued line in the extracted netlist: $line" }
    if {![regexp {^X\S* .* sg13_(lv|hv)_(n|p)mos } $line]} {
        lappend lines $line
        continue
    }
    set fields [lassign $line name drain gate source bulk model]
    set values [dict create]
    foreach field $fields {
        lassign [split $field =] key value
        dict set values $key [number $value]
    }
    if {$drain eq $gate && $gate eq $source && $source eq $bulk} continue
    if {$drain eq $source} { error "$name has its drain and source on $drain" }
    set key [list $model $gate $bulk [dict get $values l] [dict get $values w] [lsort [list $drain $source]]]
    if {![info exists merged($key)]} {
        lappend order $key
        set merged($key) [dict create first $name pins [list $drain $source] fingers 0 width 0.0 \
            area [dict create $drain 0.0 $source 0.0] perimeter [dict create $drain 0.0 $source 0.0]]
    }
    dict with merged($key) {
        incr fingers
        set width [expr {$width + [dict get $values w]}]
        dict set area $drain [expr {[dict get $area $drain] + [dict get $values ad]}]
        dict set area $source [expr {[dict get $area $source] + [dict get $values as]}]
        dict set perimeter $drain [expr {[dict get $perimeter $drain] + [dict get $values pd]}]
        dict set perimeter $source [expr {[dict get $perimeter $source] + [dict get $values ps]}]
    }
}

set output [open ../$cell.spice w]
foreach line $lines {
    if {[string match ".subckt ${cell}_flat*" $line]} {
        set line ".subckt $cell $ports"
    } elseif {[string match ".ends*" $line]} {
        foreach key $order {
            lassign $key model gate bulk length
            dict with merged($key) {
                lassign $pins drain source
                puts $output [format "%s %s %s %s %s %s w=%.6gu l=%.6gu ng=%d as=%.6gp ad=%.6gp ps=%.6gu pd=%.6gu" \
                    $first $drain $gate $source $bulk $model [expr {$width * 1e6}] [expr {$length * 1e6}] $fingers \
                    [expr {[dict get $area $source] * 1e12}] [expr {[dict get $area $drain] * 1e12}] \
                    [expr {[dict get $perimeter $source] * 1e6}] [expr {[dict get $perimeter $drain] * 1e6}]]
            }
        }
        set line ".ends $cell"
    }
    puts $output $line
}
close $output
quit -noprompt
