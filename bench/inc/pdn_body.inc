* ------------------------------------------------------------------------------
* pdn_body.inc -- power-down bench, EN low, CLK running, reference off
* ------------------------------------------------------------------------------

* Leakage charges the sleep state for milliseconds, so CLK is held low
* through a quiet part and runs only over the last 400 ns, where the
* current is read.
.param quiet=5m

* supplies; EN held low through its source resistance
vdd   VDD 0 {vdd}
vpa   VPA 0 {vpa}
ren   EN  0 200
xclk  CLK 0 kerpa_clock level={vdd} phase={quiet + 3n}
iref  VDD IREF 0
* power code 3, full power
rpwr0 PWR0 VDD 200
rpwr1 PWR1 VDD 200

* macro with its network and idle RF source
xrf   RFIN 0 kerpa_rf_source pin_dbm=-200
xdut  RFIN RFOUT EN CLK PWR0 PWR1 IREF READY VDD VPA 0 kerpa
xnet  VPA RFOUT LOAD 0 kerpa_network
rload LOAD 0 50

* zero-volt probe joining the schematic's and the extracted core's name of X
vprobe_x xdut.xanalog.xcore.xpa.x xdut.xanalog.xcore.xpa_x 0

.control
set num_threads=1
set probes = ( i(vdd) i(vpa) v(xdut.xanalog.xcore.xpa.x) v(xdut.xanalog.xbias.xr) v(xdut.xanalog.xbias.xref) v(xdut.xanalog.xbias.fbcas) v(xdut.xanalog.xbias.hvcas) v(xdut.xanalog.xbias.bleed) v(xdut.xanalog.xbias.sink) v(xdut.xanalog.xbias.pushsink) v(xdut.xanalog.xbias.caslow) v(xdut.xanalog.xbias.tail) v(xdut.xanalog.xbias.dx) v(xdut.xanalog.xbias.dref) )
save $probes
* The clock edges are breakpoints, so the 10 us step limit costs little in
* the clocked part: 3.479 uA on VDD against 3.483 uA with 100 ps steps in a
* run of the clocked part alone (fast_hot).
tran 50p 5.0004m 0 10u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pdn.txt $probes
.endc
