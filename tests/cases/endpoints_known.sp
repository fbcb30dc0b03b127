endpoints measure: a staircase with known offset and gain
* Code k sits at 0.2 V + 3 mV + k * 0.99 LSB: zero-code error +0.64 LSB, full-scale
* error 0.64 - 2.55 = -1.91 LSB, gain error -1 %.
VREFH VREFH 0 1.4
VREFL VREFL 0 0.2
RDUMMY VREFH 0 1k
.control
op
let lsb = 1.2 / 256
let code = vector(256)
let vout = 0.2 + 3m + code * lsb * 0.99
.endc
.include "../../benches/endpoints.inc"
.control
let tol = 1e-6
let want = 0.64
set name = zero_signed_lsb
.endc
.include "check.inc"
.control
let want = -1.91
set name = fs_signed_lsb
.endc
.include "check.inc"
.control
let want = -1
set name = gain_signed_pct
.endc
.include "check.inc"
.control
let want = 1.91
set name = fs_error_lsb
.endc
.include "check.inc"
.control
let want = 1
set name = gain_error_pct
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
