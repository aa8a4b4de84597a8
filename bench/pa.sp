* pa.sp -- output stage at 2.44 GHz, 0 dBm drive, bias held on
* ------------------------------------------------------------------------------
.include netlist/kerpa.spice
.include bench/inc/sources.inc
.include bench/inc/network.inc

.param drive_dbm=0 code=3
.include bench/inc/pa_body.inc
.end
