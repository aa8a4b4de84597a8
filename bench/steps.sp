* steps.sp -- output stage at each power code, 0 dBm drive, bias held on
* ------------------------------------------------------------------------------
.include netlist/kerpa.spice
.include bench/inc/sources.inc
.include bench/inc/network.inc

* Code 3 with its estimate passes, then the read pass at codes 2, 1 and 0.
* The lower codes start from code 3's preset: the driver and M1's gate charge
* do not depend on the code, and each code's VBF error is printed. Each read
* has the step of pa's read pass.
.param drive_dbm=0 code=3
.include bench/inc/pa_body.inc

.control
foreach code 2 1 0
  alterparam code = $code
  reset
  tran 2p 38.2n 0 4p
  let preset_error = abs(v(xdut.vbf)[0] - $start_bias) + abs(v(xdut.xcore.xdriver.out)[0] - $start_out)
  if preset_error > 1e-5
    echo "Error: the read pass did not start from its preset"
    quit 1
  end
  wrdata steps_c{$code}.txt $pa_vectors
end
.endc
.end
