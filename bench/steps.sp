* steps.sp -- output stage at each power code, 0 dBm drive, bias held on
* ------------------------------------------------------------------------------
.include netlist/kerpa.spice
.include bench/inc/sources.inc
.include bench/inc/network.inc

* Code 3 with its estimate passes, then the read pass at codes 2, 1 and 0.
* The lower codes start from code 3's preset: the driver and M1's gate charge
* do not depend on the code, and each code's VBF error is printed.
.param drive_dbm=0 code=3
.include bench/inc/pa_body.inc

.control
foreach code 2 1 0
  alterparam code = $code
  reset
  tran 2p 38.2n 0 2p
  wrdata steps_c{$code}.txt $pa_vectors
end
.endc
.end
