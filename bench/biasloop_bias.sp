* biasloop_bias.sp -- regulator loop gain with the drawn leaves extracted
* ------------------------------------------------------------------------------
.include build/pex/kerpa_core.spice
.include build/pex/kerpa_pdn.spice
.include bench/biasloop.sp
.end
