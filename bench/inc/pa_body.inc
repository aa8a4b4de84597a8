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

* amplifier and its off-core network
xrf   RFIN 0 kerpa_rf_source pin_dbm=0 freq=2.44e9
xdut  RFIN RFOUT IREF bias_on fast release VDD VPA 0 kerpa_analog
xnet  VPA RFOUT LOAD 0 kerpa_network
rload LOAD 0 50

.control
set num_threads=1
save v(LOAD) v(RFOUT) v(RFIN) v(VDD) v(VPA) v(xdut.xcore.xpa.x) v(xdut.vg) v(xdut.vbf) i(vdd) i(vpa) i(v.xrf.vsig)
tran 2p 38.2n 0 2p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pa.txt v(LOAD) v(RFOUT) v(RFIN) v(VDD) v(VPA) v(xdut.xcore.xpa.x) v(xdut.vg) v(xdut.vbf) i(vdd) i(vpa) i(v.xrf.vsig)
.endc
