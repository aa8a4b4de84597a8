* loop.sp -- gain from the 50 ohm source to the driver output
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

* zero-volt probe joining the schematic's and the extracted core's names
vprobe_out xdut.xcore.xdriver.out xdut.xcore.xdriver_out 0

* amplifier at quiescent bias, loaded by its network
xsrc  RFIN 0 kerpa_ac_source
xdut  RFIN RFOUT IREF bias_on fast seg0 seg1 seg2 seg3 VDD VPA 0 kerpa_analog
xnet  VPA RFOUT LOAD 0 kerpa_network
rload LOAD 0 50

.control
set num_threads=1
ac dec 40 0.1G 10G
let gain = mag(v(xdut.xcore.xdriver.out))
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop.txt gain
.endc
.end
