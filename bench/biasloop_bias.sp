* biasloop_bias.sp -- regulator loop gain with the drawn bias block as its own cell
* ------------------------------------------------------------------------------
.include build/pex/kerpa_core.spice
.include build/xschem/kerpa_pdn.spice
.include bench/biasloop.sp
.end
