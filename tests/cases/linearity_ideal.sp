linearity measure: an ideal staircase with a 10 % gain error
* Endpoint DNL and INL are 0 and every step rises.
VDUMMY A 0 0
RDUMMY A 0 1k
.control
op
let lsb = 1.2 / 256 * 0.9
let code = vector(256)
let vout = 0.2 + code * lsb
.endc
.include "../../benches/linearity.inc"
.control
let tol = 1e-9
let want = 0
set name = dnl_lsb
.endc
.include "check.inc"
.control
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
