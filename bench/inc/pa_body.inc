* ------------------------------------------------------------------------------
* pa_body.inc -- output-stage bench at 2.44 GHz, drive_dbm and code from the deck
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4 rshunt=1e12

* supplies and controls
vdd   VDD 0 {vdd}
vpa   VPA 0 {vpa}
iref  VDD IREF 10u
xon   bias_on VDD 0 kerpa_level level={vdd}
xfast fast    VDD 0 kerpa_level level=0
xseg0 seg0    VDD 0 kerpa_level level={vdd}
xseg1 seg1    VDD 0 kerpa_level level={code >= 1 ? vdd : 0}
xseg2 seg2    VDD 0 kerpa_level level={code >= 2 ? vdd : 0}
xseg3 seg3    VDD 0 kerpa_level level={code >= 3 ? vdd : 0}

* Preset of the driven bias. Under drive M1's gate and Cc hold more charge
* than at rest, and it is drawn from VBF, so a run started from the rest
* levels reads VBF low while it recovers through Rf. The estimate passes
* charge Cc to the driver's driven mean and measure that shortfall, and the
* read pass starts VBF and VG higher by it.
.param vout0=0.5 vbias0=0.4
.ic v(xdut.xcore.xdriver.out)={vout0} v(xdut.vg)={vbias0} v(xdut.vbf)={vbias0}

* The extracted core is flat and names its inner nets xpa_x and xdriver_out
* where the schematic has xpa.x and xdriver.out. Zero-volt probes join the
* two names, so the same lines read either netlist.
vprobe_x   xdut.xcore.xpa.x       xdut.xcore.xpa_x       0
vprobe_out xdut.xcore.xdriver.out xdut.xcore.xdriver_out 0

* amplifier, current probe and off-core network
xrf    RFIN 0 kerpa_rf_source pin_dbm={drive_dbm} freq=2.44e9
xdut   RFIN RFOUT IREF bias_on fast seg0 seg1 seg2 seg3 VDD VPA 0 kerpa_analog
vdrain RFOUT RFOUT_NET 0
xnet   VPA RFOUT_NET LOAD 0 kerpa_network
rload  LOAD 0 50

.control
set num_threads=1
save v(LOAD) v(RFOUT) v(RFIN) v(VDD) v(VPA) v(xdut.xcore.xpa.x) v(xdut.vg) v(xdut.vbf) v(xdut.vb) v(xdut.vcasr) i(vdd) i(vpa) i(v.xrf.vsig) i(vdrain) v(xdut.xcore.xdriver.out)

* rest levels as the first estimate
op
let rest_out = v(xdut.xcore.xdriver.out)
let rest_bias = v(xdut.vb)
set start_out = "$&rest_out"
set start_bias = "$&rest_bias"

* estimate passes: the first finds the driven mean of the driver output,
* the second, started from it, the shortfall of VBF
set correct_bias = 0
repeat 2
  alterparam vout0 = $start_out
  alterparam vbias0 = $start_bias
  reset
  tran 2p 30n 0 2p
  meas tran vout_mean avg v(xdut.xcore.xdriver.out) from=25.9n to=30n
  meas tran vb_mean avg v(xdut.vb) from=25.9n to=30n
  meas tran vbf_mean avg v(xdut.vbf) from=25.9n to=30n
  let next_bias = $start_bias + $correct_bias * (vb_mean - vbf_mean)
  set start_out = "$&vout_mean"
  set start_bias = "$&next_bias"
  set correct_bias = 1
end

* read pass from 30 ns
alterparam vout0 = $start_out
alterparam vbias0 = $start_bias
reset
tran 2p 38.2n 0 2p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pa.txt v(LOAD) v(RFOUT) v(RFIN) v(VDD) v(VPA) v(xdut.xcore.xpa.x) v(xdut.vg) v(xdut.vbf) v(xdut.vb) v(xdut.vcasr) i(vdd) i(vpa) i(v.xrf.vsig) i(vdrain)
.endc
