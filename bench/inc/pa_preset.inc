* ------------------------------------------------------------------------------
* pa_preset.inc -- estimate passes of the driven bias before a read
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(xdut.xcore.xdriver.out) v(xdut.vb) v(xdut.vbf) i(vdrain)

* rest levels as the first estimate, and the stage's quiescent current
op
let rest_out = v(xdut.xcore.xdriver.out)
let rest_bias = v(xdut.vb)
let rest_stage = -i(vdrain)
set start_out = "$&rest_out"
set start_bias = "$&rest_bias"
set rest_stage = "$&rest_stage"

* estimate passes: the first finds the driven mean of the driver output,
* the second, started from it, the shortfall of VBF
set correct_bias = 0
alterparam gpre = 1e3
repeat 2
  alterparam vout0 = $start_out
  alterparam vbias0 = $start_bias
  reset
  tran 2p 30n 0 4p
  let preset_error = abs(v(xdut.vbf)[0] - $start_bias) + abs(v(xdut.xcore.xdriver.out)[0] - $start_out)
  if preset_error > 1e-5
    echo "Error: the estimate pass did not start from its preset"
    quit 1
  end
  meas tran vout_mean avg v(xdut.xcore.xdriver.out) from=25.9n to=30n
  meas tran vb_mean avg v(xdut.vb) from=25.9n to=30n
  meas tran vbf_mean avg v(xdut.vbf) from=25.9n to=30n
  let next_bias = $start_bias + $correct_bias * (vb_mean - vbf_mean)
  set start_out = "$&vout_mean"
  set start_bias = "$&next_bias"
  set correct_bias = 1
end

* the read pass starts from these
alterparam vout0 = $start_out
alterparam vbias0 = $start_bias
.endc
