* pa_core.sp -- output stage with the core as its own cell
* ------------------------------------------------------------------------------
.include build/pex/kerpa_bias.spice
.include build/pex/kerpa_pdn.spice
.include netlist/kerpa.spice
.include bench/inc/sources.inc
.include bench/inc/network.inc

.param drive_dbm=0 code=3
.include bench/inc/pa_body.inc
.end
