* pdn_drawn.sp -- power-down current with the drawn leaves extracted
* ------------------------------------------------------------------------------
.include build/pex/kerpa_core.spice
.include build/pex/kerpa_bias.spice
.include netlist/kerpa.spice
.include bench/inc/sources.inc
.include bench/inc/network.inc
.include build/seq/kerpa_seq_gates.spice
.option method=gear reltol=1e-4 rshunt=1e12

.include bench/inc/pdn_body.inc
.end
