* pa_core.sp -- output stage with the extracted core as its own cell
* ------------------------------------------------------------------------------
.include build/xschem/kerpa_bias.spice
.include build/xschem/kerpa_pdn.spice
.include netlist/kerpa.spice
.include bench/inc/sources.inc
.include bench/inc/network.inc

* The extracted core is flat and names its inner nets xpa_x and xdriver_out,
* where the body and the figures read the schematic's xpa.x and xdriver.out.
* Zero-volt probes carry the schematic names.
vprobe_x   xdut.xcore.xpa.x       xdut.xcore.xpa_x       0
vprobe_out xdut.xcore.xdriver.out xdut.xcore.xdriver_out 0

.include bench/inc/pa_body.inc
.end
