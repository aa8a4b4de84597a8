* top.sp -- whole macro from EN rising, RF from SETTLE on
* ------------------------------------------------------------------------------
.include netlist/kerpa.spice
.include bench/inc/sources.inc
.include bench/inc/network.inc
.include bench/inc/seq_rtl.inc
.option method=gear reltol=1e-4 rshunt=1e12

* supplies, EN at 150 ns, IREF with EN
vdd   VDD 0 {vdd}
vpa   VPA 0 {vpa}
xen   EN  0 kerpa_step at=150n level={vdd}
xclk  CLK 0 kerpa_clock level={vdd}
iref  VDD IREF pwl(0 0 150n 0 170n 10u)
* power code 3, full power
rpwr0 PWR0 VDD 200
rpwr1 PWR1 VDD 200

* RF starts 1.4 us after EN, inside SETTLE, while the output is clamped
xrf   RFIN 0 kerpa_rf_source pin_dbm=0 freq=2.44e9 delay=1.55u
xdut  RFIN RFOUT EN CLK PWR0 PWR1 IREF READY VDD VPA 0 kerpa
xnet  VPA RFOUT LOAD 0 kerpa_network
rload LOAD 0 50

* Settled reference: the analog part held on and driven from t = 0, as on
* the pa bench. It starts from its operating point and settles through Rf
* (about 45 ns) before EN rises, and is switched off from 150 ns. It shares
* the run because the sequencer's co-simulation cannot be restarted.
vdd_ref   VDDR  0 pwl(0 {vdd} 150n {vdd} 152n 0)
vpa_ref   VPAR  0 pwl(0 {vpa} 150n {vpa} 152n 0)
iref_ref  VDDR  IREFR pwl(0 10u 150n 10u 152n 0)
xon_ref   bias_ref  VDDR 0 kerpa_level level={vdd}
xfast_ref fast_ref  VDDR 0 kerpa_level level=0
xrel_ref  rel_ref   VDDR 0 kerpa_level level={vdd}
bref      rf_ref_drive 0 v = {2 * sqrt(0.1)} * sin(2 * pi * 2.44e9 * time) * (time < 150n ? 1 : 0)
rrf_ref   rf_ref_drive RFINR 50
xref      RFINR RFOUTR IREFR bias_ref fast_ref rel_ref rel_ref rel_ref rel_ref VDDR VPAR 0 kerpa_analog
xnet_ref  VPAR RFOUTR LOADR 0 kerpa_network
rload_ref LOADR 0 50

.control
set num_threads=1
save v(EN) v(READY) v(VDD) v(LOAD) v(xdut.seg0) v(xdut.xanalog.vbf) v(LOADR) v(xref.vbf)
tran 5p 1.95u 0 250p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata top.txt v(EN) v(READY) v(VDD) v(LOAD) v(xdut.seg0) v(xdut.xanalog.vbf) v(LOADR) v(xref.vbf)
.endc
.end
