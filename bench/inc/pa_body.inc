* ------------------------------------------------------------------------------
* pa_body.inc -- output-stage bench at 2.44 GHz, 0 dBm drive
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4 rshunt=1e12

* supplies and controls
vdd   VDD 0 {vdd}
vpa   VPA 0 {vpa}
iref  VDD IREF 10u
xon   bias_on VDD 0 kerpa_level level={vdd}
xfast fast    VDD 0 kerpa_level level=0
xrel  release VDD 0 kerpa_level level={vdd}

* Preset of the driven bias: Cc charged to the driver's mean output under
* drive, VG and VBF at the replica's level. Without it VBF would still be
* recovering through Rf (microseconds) when the read window opens. Two short
* passes find both levels, each starting from the last estimate.
.param vout0=0.5 vbias0=0.4
.ic v(xdut.xcore.xdriver.out)={vout0} v(xdut.vg)={vbias0} v(xdut.vbf)={vbias0}

* amplifier and its off-core network
xrf   RFIN 0 kerpa_rf_source pin_dbm=0 freq=2.44e9
xdut  RFIN RFOUT IREF bias_on fast release VDD VPA 0 kerpa_analog
xnet  VPA RFOUT LOAD 0 kerpa_network
rload LOAD 0 50

.control
set num_threads=1
save v(LOAD) v(RFOUT) v(RFIN) v(VDD) v(VPA) v(xdut.xcore.xpa.x) v(xdut.vg) v(xdut.vbf) i(vdd) i(vpa) i(v.xrf.vsig) v(xdut.xcore.xdriver.out) v(xdut.vb)

* estimate passes: driven mean of the driver output, and the replica's level
repeat 2
  tran 2p 30n 0 2p
  meas tran vout_mean avg v(xdut.xcore.xdriver.out) from=25.9n to=30n
  meas tran vb_mean avg v(xdut.vb) from=25.9n to=30n
  alterparam vout0 = $&vout_mean
  alterparam vbias0 = $&vb_mean
  reset
end

* read pass from 30 ns
tran 2p 38.2n 0 2p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pa.txt v(LOAD) v(RFOUT) v(RFIN) v(VDD) v(VPA) v(xdut.xcore.xpa.x) v(xdut.vg) v(xdut.vbf) i(vdd) i(vpa) i(v.xrf.vsig)
.endc
