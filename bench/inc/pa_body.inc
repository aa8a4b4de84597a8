* ------------------------------------------------------------------------------
* pa_body.inc -- output-stage bench at 2.44 GHz, drive_dbm and code from the deck
* ------------------------------------------------------------------------------

* segment enables of the power code
xseg0 seg0    VDD 0 kerpa_level level={vdd}
xseg1 seg1    VDD 0 kerpa_level level={code >= 1 ? vdd : 0}
xseg2 seg2    VDD 0 kerpa_level level={code >= 2 ? vdd : 0}
xseg3 seg3    VDD 0 kerpa_level level={code >= 3 ? vdd : 0}

.include pa_stage.inc
.include pa_preset.inc

.control
set num_threads=1
set pa_vectors = ( v(LOAD) v(RFOUT) v(RFIN) v(VDD) v(VPA) v(xdut.xcore.xpa.x) v(xdut.vg) v(xdut.vbf) v(xdut.vb) v(xdut.vcasr) i(vdd) i(vpa) i(v.xrf.vsig) i(vdrain) v(xdut.vcas0) v(xdut.vcas1) v(xdut.vcas2) v(xdut.vcas3) )
save $pa_vectors
* read pass from 30 ns
reset
tran 2p 38.2n 0 2p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pa.txt $pa_vectors
.endc
