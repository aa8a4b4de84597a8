* ------------------------------------------------------------------------------
* pa_stage.inc -- analog part held on at 2.44 GHz, drive_dbm from the deck
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4 rshunt=1e12

* supplies and bias controls; the deck drives seg0 to seg3
vdd   VDD 0 {vdd}
vpa   VPA 0 {vpa}
iref  VDD IREF 10u
xon   bias_on VDD 0 kerpa_level level={vdd}
xfast fast    VDD 0 kerpa_level level=0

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
