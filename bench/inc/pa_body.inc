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
save $pa_vectors v(xdut.xcore.xdriver.out)
* Read pass from 30 ns, at most 4 ps a step (about 100 points a period). At
* slow_cold it reads the output 0.013 dB, PAE 0.07 % and H2 0.02 dB from a
* 2 ps read, in three quarters of its CPU time (design notes 11.3).
reset
tran 2p 38.2n 0 4p
let preset_error = abs(v(xdut.vbf)[0] - $start_bias) + abs(v(xdut.xcore.xdriver.out)[0] - $start_out)
if preset_error > 1e-5
  echo "Error: the read pass did not start from its preset"
  quit 1
end
* M1's quiescent current from the first operating point, as a column
let iq_m1 = 0 * time + $rest_stage
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pa.txt $pa_vectors iq_m1
.endc
