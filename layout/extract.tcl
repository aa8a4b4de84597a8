# ------------------------------------------------------------------------------
# extract.tcl -- capacitance extraction of the core, parallel fingers merged
# ------------------------------------------------------------------------------
# Run by Magic in build/pex on the GDS that make layout writes, so the
# resistor layers added after Magic are in.

drc off
crashbackups stop
gds read ../layout/kerpa_core.gds
load kerpa_core
select top cell
expand

# Extracted from the hierarchy, the tap rings drawn in the top cell lend their
# junction area to the wrong device terminals. The flat copy does not.
flatten kerpa_core_flat
load kerpa_core_flat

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
ext2spice merge aggressive
ext2spice -o kerpa_core.raw.spice

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
# Ports in the schematic's order. The kit's MOS models add their own estimate
# of fringe and overlap capacitance unless pre_layout=0, which would count it
# twice here.
set schematic [open ../netlist/kerpa_core.spice r]
regexp -line {^\.subckt kerpa_core (.*)$} [read $schematic] -> ports
close $schematic

set input [open kerpa_core.raw.spice r]
set text [read $input]
close $input
foreach port $ports {
    if {![regexp "\[ \n\]$port\[ \n\]" $text]} { error "port $port is not in the extracted netlist" }
}

set output [open kerpa_core.spice w]
foreach line [split $text "\n"] {
    if {[string match ".subckt kerpa_core_flat*" $line]} {
        set line ".subckt kerpa_core $ports"
    } elseif {[string match ".ends*" $line]} {
        set line ".ends kerpa_core"
    } elseif {[regexp {^X\S* .* sg13_(lv|hv)_(n|p)mos } $line]} {
        append line " pre_layout=0"
    }
    puts $output $line
}
close $output
quit -noprompt
