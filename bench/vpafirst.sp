* vpafirst.sp -- VPA up with VDD held at 0 V, from each latch state
* ------------------------------------------------------------------------------
.include netlist/kerpa.spice
.include bench/inc/sources.inc
.include bench/inc/network.inc
.include build/seq/kerpa_seq_gates.spice
.option method=gear reltol=1e-4 rshunt=1e12

* VDD held at 0 V, VPA up in 1 us, every input low through its source
vdd   VDD  0 0
vpa   VPA  0 pwl(0 0 1u {vpa})
ren   EN   0 200
rclk  CLK  0 200
rpwr0 PWR0 0 200
rpwr1 PWR1 0 200
iref  VDD IREF 0

* macro with its network and idle RF source
xrf   RFIN 0 kerpa_rf_source pin_dbm=-200
xdut  RFIN RFOUT EN CLK PWR0 PWR1 IREF READY VDD VPA 0 kerpa
xnet  VPA RFOUT LOAD 0 kerpa_network
rload LOAD 0 50

* zero-volt probe joining the schematic's and the extracted core's name of X
vprobe_x xdut.xanalog.xcore.xpa.x xdut.xanalog.xcore.xpa_x 0

* Start of the VPA-domain state: every segment latch released and the off
* signal low (released=1), or every latch clamped and the off signal high.
* Each run checks that it started from its state, since ngspice drops every
* .ic when its operating point falls back to a transient one.
.param released=0
.ic v(xdut.xanalog.xpdn.relh0)={released * vpa} v(xdut.xanalog.xpdn.relhb0)={(1 - released) * vpa}
.ic v(xdut.xanalog.xpdn.relh1)={released * vpa} v(xdut.xanalog.xpdn.relhb1)={(1 - released) * vpa}
.ic v(xdut.xanalog.xpdn.relh2)={released * vpa} v(xdut.xanalog.xpdn.relhb2)={(1 - released) * vpa}
.ic v(xdut.xanalog.xpdn.relh3)={released * vpa} v(xdut.xanalog.xpdn.relhb3)={(1 - released) * vpa}
.ic v(xdut.xanalog.xpdn.offr)={(1 - released) * vpa} v(xdut.xanalog.xpdn.onh)={released * vpa}
.ic v(xdut.xanalog.xpdn.offh)={(1 - released) * vpa}

.control
set num_threads=1
set probes = ( i(vpa) v(vpa) v(xdut.xanalog.xcore.xpa.x) v(xdut.xanalog.xbias.xr) v(xdut.xanalog.xbias.xref) v(xdut.xanalog.xbias.fbcas) v(xdut.xanalog.xbias.hvcas) v(xdut.xanalog.xbias.bleed) v(xdut.xanalog.xbias.sink) v(xdut.xanalog.xbias.pushsink) v(xdut.xanalog.xbias.caslow) v(xdut.xanalog.xbias.tail) v(xdut.xanalog.xbias.dx) v(xdut.xanalog.xbias.dref) v(xdut.xanalog.vcasr) v(xdut.xanalog.vcas3) )
save $probes v(xdut.xanalog.xpdn.relh0) v(xdut.xanalog.xpdn.offh)
set wr_singlescale
set wr_vecnames
option numdgt=9

tran 1u 20m 0 10u
let last = length(v(vpa)) - 1
let start_error = abs(v(xdut.xanalog.xpdn.relh0)[0]) + abs(v(xdut.xanalog.xpdn.offh)[0] - v(vpa)[last])
if start_error > 1e-3
  echo "Error: the clamped run did not start from its latch state"
  quit 1
end
wrdata vpafirst_clamped.txt $probes

alterparam released=1
reset
tran 1u 20m 0 10u
let last = length(v(vpa)) - 1
let start_error = abs(v(xdut.xanalog.xpdn.relh0)[0] - v(vpa)[last]) + abs(v(xdut.xanalog.xpdn.offh)[0])
if start_error > 1e-3
  echo "Error: the released run did not start from its latch state"
  quit 1
end
wrdata vpafirst_released.txt $probes
.endc
.end
