* biasloop.sp -- loop gain of the cascode-gate regulator, Tian's probe
* ------------------------------------------------------------------------------
.include netlist/kerpa.spice
.include bench/inc/sources.inc
.include bench/inc/network.inc

* supplies and controls
vdd   VDD 0 {vdd}
vpa   VPA 0 {vpa}
iref  VDD IREF 10u
xon   bias_on VDD 0 kerpa_level level={vdd}
xfast fast    VDD 0 kerpa_level level=0
xseg0 seg0 VDD 0 kerpa_level level={vdd}
xseg1 seg1 VDD 0 kerpa_level level={vdd}
xseg2 seg2 VDD 0 kerpa_level level={vdd}
xseg3 seg3 VDD 0 kerpa_level level={vdd}

* Analog part wired as kerpa_analog, except that VCASFB is its own net here.
* These lines must follow kerpa_analog in netlist/kerpa.spice.
xcore RFIN RFOUT VG VBF VCAS0 VCAS1 VCAS2 VCAS3 IBD bias_on VDD 0    kerpa_core
xbias IREF IBD VB VBF VCASR VCASFB VCASREF bias_on fast VDD VPA 0  kerpa_bias
xpdn  VG VB VBF VCASR VCASREF VCAS0 VCAS1 VCAS2 VCAS3 bias_on fast
+     seg0 seg1 seg2 seg3 VDD VPA 0                                   kerpa_pdn

* idle 50 ohm source, network and load
xrf   RFIN 0 kerpa_rf_source pin_dbm=-200
xnet  VPA RFOUT LOAD 0 kerpa_network
rload LOAD 0 50

* Tian's probe at the joint: both sources are 0 V and 0 A at DC, so the
* operating point and the loading on either side stay as in the macro
vprobe VCASFB VCASR dc 0 ac 1
iprobe 0 VCASR dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* Code 3, then code 0: with segment 0 alone on VCASR the load is its Ccas
* share and switch, the loop's worst case.
foreach code 3 0
  if $code = 0
    alter v.xseg1.vlevel dc=0
    alter v.xseg2.vlevel dc=0
    alter v.xseg3.vlevel dc=0
  end
  alter vprobe acmag=1
  alter iprobe acmag=0

  * rest levels
  op
  let vcasr_v = v(vcasr)
  let vcas_v = v(vcas0)
  let xr_v = v(xbias.xr)
  let headroom_mv = 1e3 * (v(vpa) - v(vcasr))
  echo "vcasr_c{$code}_v = $&vcasr_v"
  echo "vcas_c{$code}_v = $&vcas_v"
  echo "xr_c{$code}_v = $&xr_v"
  echo "pass_headroom_c{$code}_mv = $&headroom_mv"

  * voltage injection
  ac dec 40 1 10G
  let va = v(vcasr)
  let vb = v(vcasfb)
  set injected = $curplot

  * current injection
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 1 10G
  let ja = i(vprobe)

  * Middlebrook's double injection: loop = (tv ti - 1) / (tv + ti + 2), with
  * the probe current flowing from VCASFB to VCASR and the injection into VCASR
  let tv = -{$injected}.va / {$injected}.vb
  let ti = -(1 + ja) / ja
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(loop)
  let phase_deg = 180 / pi * cph(loop)
  wrdata biasloop_c{$code}.txt gain_db phase_deg
end
.endc
.end
