code_bits stimulus: the D pins spell each code of a DC sweep
* The pins, read back as a binary number with D0 the LSB, must give the swept
* code at all 256 points; codes 5 and 160 are also read pin by pin.
.param vdd = 1.8
.include "../../benches/code_bits.inc"
VCODE CODE 0 0
XCODE CODE D0 D1 D2 D3 D4 D5 D6 D7 0 code_bits

.control
dc vcode 0 255 1
let readback = (v(d0) + 2 * v(d1) + 4 * v(d2) + 8 * v(d3) + 16 * v(d4) + 32 * v(d5) + 64 * v(d6) + 128 * v(d7)) / 1.8
let code_error = vecmax(abs(readback - v(code)))
let points = length(v(code))
let pins_at_5 = v(d0)[5] + 2 * v(d1)[5] + 4 * v(d2)[5]
let pins_at_160 = v(d5)[160] + 2 * v(d6)[160] + 4 * v(d7)[160]
let tol = 1e-6
let want = 0
set name = code_error
.endc
.include "check.inc"
.control
let tol = 0
let want = 256
set name = points
.endc
.include "check.inc"
.control
let tol = 1e-6
let want = 1.8 * 5
set name = pins_at_5
.endc
.include "check.inc"
.control
let want = 1.8 * 5
set name = pins_at_160
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
