linearity measure: the larger of two errors comes first
* Each listed code is moved off the line by its error, so the steps into and out of it
* change by that error and the endpoints stay where they were.
VDUMMY A 0 0
RDUMMY A 0 1k
.control
op
let lsb = 1.2 / 256
let code = vector(256)
let vout = 0.2 + code * lsb
let vout[10] = vout[10] + -0.45 * lsb
let vout[200] = vout[200] + 0.3 * lsb
.endc
.include "../../benches/linearity.inc"
.control
let tol = 1e-6
let want = 0.45
set name = dnl_lsb
.endc
.include "check.inc"
.control
let want = 0.45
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
