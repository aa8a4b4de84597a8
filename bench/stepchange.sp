* stepchange.sp -- output settling after power-code changes in ON, 0 dBm drive
* ------------------------------------------------------------------------------
.include netlist/kerpa.spice
.include bench/inc/sources.inc
.include bench/inc/network.inc

.param drive_dbm=0

* Segment enables through kit buffers, as the sequencer's output cells drive
* them: code 3 to 0 at 40 ns, back to 3 at 240 ns, 3 to 2 at 440 ns.
xseg0  seg0        VDD 0 kerpa_level level={vdd}
vlow   low_drive   0 pwl(0 {vdd} 40n {vdd} 40.5n 0 240n 0 240.5n {vdd})
vtop   top_drive   0 pwl(0 {vdd} 40n {vdd} 40.5n 0 240n 0 240.5n {vdd} 440n {vdd} 440.5n 0)
xseg1  seg1 low_drive VDD 0 sg13g2_buf_2
xseg2  seg2 low_drive VDD 0 sg13g2_buf_2
xseg3  seg3 top_drive VDD 0 sg13g2_buf_2

.include bench/inc/pa_stage.inc
.include bench/inc/pa_preset.inc

.control
set num_threads=1
save v(LOAD) v(xdut.xcore.xpa.x) v(seg1) v(seg3) v(VDD) v(xdut.vcasr) v(xdut.vbf) v(xdut.xcore.xdriver.out)
reset
tran 5p 640n 0 5p
let preset_error = abs(v(xdut.vbf)[0] - $start_bias) + abs(v(xdut.xcore.xdriver.out)[0] - $start_out)
if preset_error > 1e-5
  echo "Error: the read pass did not start from its preset"
  quit 1
end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata stepchange.txt v(LOAD) v(xdut.xcore.xpa.x) v(seg1) v(seg3) v(VDD) v(xdut.vcasr)
.endc
.end
