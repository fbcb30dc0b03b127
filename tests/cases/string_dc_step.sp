string_dc measure: an ideal ladder with one step of 1.5 LSB
* Taps at 0.2 V + k L below tap 100 and 0.2 V + (k + 0.5) L from it, L = 1.2 V / 256:
* the endpoint LSB is 255.5 L / 255, so the step into code 100 reads
* 1.5 * 255 / 255.5 - 1 = 0.497065 LSB of DNL and tap 100 the worst INL,
* (100.5 - 100 * 255.5 / 255) * 255 / 255.5 = 77.5 / 255.5 = 0.303327 LSB.
VDUMMY A 0 0
RDUMMY A 0 1k
.control
op
let l = 1.2 / 256
let sb = 0.2
let k = 1
repeat 255
  let t{$&k} = 0.2 + k * l + 0.5 * l * (k ge 100)
  let k = k + 1
end
.endc
.include "../../benches/string_dc_measure.inc"
.include "../../benches/linearity.inc"
.control
let tol = 1e-6
let want = 0.497065
set name = dnl_lsb
.endc
.include "check.inc"
.control
let want = 0.303327
set name = inl_lsb
.endc
.include "check.inc"
.control
let want = 255
set name = mono_steps
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
