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
* read pass starts VBF and VG higher by it. The preset holds the driver
* output, VG and VBF through 1 kS conductances that open after 1 ps, from
* sources that the operating point's source stepping scales with the rails:
* an .ic on the driver output failed source stepping at slow_cold, and
* ngspice's fallback, a transient operating point, drops every .ic
* (design notes 11.1). The decks check each pass's start against the preset,
* and gpre is 0 in the first operating point, which finds the rest levels.
.param vout0=0.5 vbias0=0.4 gpre=0
vpre_out  pre_out  0 {vout0}
vpre_bias pre_bias 0 {vbias0}
bpre_out  xdut.xcore.xdriver.out pre_out  i = (time < 1e-12 ? {gpre} : 0) * v(xdut.xcore.xdriver.out, pre_out)
bpre_vg   xdut.vg                pre_bias i = (time < 1e-12 ? {gpre} : 0) * v(xdut.vg, pre_bias)
bpre_vbf  xdut.vbf               pre_bias i = (time < 1e-12 ? {gpre} : 0) * v(xdut.vbf, pre_bias)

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
