* wakeup.sp -- whole macro from EN rising, no RF drive
* ------------------------------------------------------------------------------
.include netlist/kerpa.spice
.include bench/inc/sources.inc
.include bench/inc/network.inc
.include bench/inc/seq_rtl.inc
.option method=gear reltol=1e-4 rshunt=1e12

* supplies, EN at 100 ns, IREF with EN
vdd   VDD 0 {vdd}
vpa   VPA 0 {vpa}
xen   EN  0 kerpa_step at=100n level={vdd}
xclk  CLK 0 kerpa_clock level={vdd}
iref  VDD IREF pwl(0 0 100n 0 120n 10u)
* power code 3, full power
rpwr0 PWR0 VDD 200
rpwr1 PWR1 VDD 200

* macro with its network, RF source idle
xrf   RFIN 0 kerpa_rf_source pin_dbm=-200
xdut  RFIN RFOUT EN CLK PWR0 PWR1 IREF READY VDD VPA 0 kerpa

* zero-volt probe joining the schematic's and the extracted core's names
vprobe_in xdut.xanalog.xcore.xdriver.in xdut.xanalog.xcore.xdriver_in 0
xnet  VPA RFOUT LOAD 0 kerpa_network
rload LOAD 0 50

.control
set num_threads=1
save v(EN) v(READY) v(VDD) v(xdut.fast) v(xdut.seg0) v(xdut.xanalog.vbf) v(xdut.xanalog.vcas0) v(xdut.xanalog.xcore.xdriver.in) i(vpa)
tran 1n 10u 0 2n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wakeup.txt v(EN) v(READY) v(VDD) v(xdut.fast) v(xdut.seg0) v(xdut.xanalog.vbf) v(xdut.xanalog.vcas0) v(xdut.xanalog.xcore.xdriver.in) i(vpa)
.endc
.end
