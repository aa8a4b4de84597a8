* pdn.sp -- power-down current, EN low, CLK running, reference off
* ------------------------------------------------------------------------------
.include netlist/kerpa.spice
.include bench/inc/sources.inc
.include bench/inc/network.inc
.include build/seq/kerpa_seq_gates.spice
.option method=gear reltol=1e-4 rshunt=1e12

* supplies; EN held low through its source resistance
vdd   VDD 0 {vdd}
vpa   VPA 0 {vpa}
ren   EN  0 200
xclk  CLK 0 kerpa_clock level={vdd}
iref  VDD IREF 0
* power code 3, full power
rpwr0 PWR0 VDD 200
rpwr1 PWR1 VDD 200

* macro with its network and idle RF source
xrf   RFIN 0 kerpa_rf_source pin_dbm=-200
xdut  RFIN RFOUT EN CLK PWR0 PWR1 IREF READY VDD VPA 0 kerpa
xnet  VPA RFOUT LOAD 0 kerpa_network
rload LOAD 0 50

.control
set num_threads=1
save i(vdd) i(vpa)
tran 50p 400n 0 100p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pdn.txt i(vdd) i(vpa)
.endc
.end
