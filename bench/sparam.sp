* sparam.sp -- two-port from RFIN to the 50 ohm load at quiescent bias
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

* amplifier between the two 50 ohm ports
vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
xdut   RFIN RFOUT IREF bias_on fast seg0 seg1 seg2 seg3 VDD VPA 0 kerpa_analog
xnet   VPA RFOUT LOAD 0 kerpa_network
vport2 LOAD 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* code 3, then code 0 with segment 0 alone
foreach code 3 0
  if $code = 0
    alter v.xseg1.vlevel dc=0
    alter v.xseg2.vlevel dc=0
    alter v.xseg3.vlevel dc=0
  end
  sp dec 40 0.1G 10G
  let s11_re = real(S_1_1)
  let s11_im = imag(S_1_1)
  let s12_re = real(S_1_2)
  let s12_im = imag(S_1_2)
  let s21_re = real(S_2_1)
  let s21_im = imag(S_2_1)
  let s22_re = real(S_2_2)
  let s22_im = imag(S_2_2)
  wrdata sparam_c{$code}.txt s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im
end
.endc
.end
