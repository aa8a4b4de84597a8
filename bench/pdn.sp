* pdn.sp -- power-down current, EN low, CLK running, reference off
* ------------------------------------------------------------------------------
.include netlist/kerpa.spice
.include bench/inc/sources.inc
.include bench/inc/network.inc
.include build/seq/kerpa_seq_gates.spice
.option method=gear reltol=1e-4 rshunt=1e12

.include bench/inc/pdn_body.inc
.end
