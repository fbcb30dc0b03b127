glitch measure: a transient that stops inside the last hold
* The record ends at 17 us, 1 us before the last hold ends, so no figure is printed.
* expect: glitch: the transient ends at
* reject: impulse_nvs =
* reject: peak_lsb =
* reject: skew_impulse_nvs =
* reject: skew_peak_lsb =
.param lsb = {1.2/256}
.func level(c) {0.2 + c*lsb}
.func alpha(t0, a, tau) {a*lsb * u(time - t0) * (time - t0)/tau * exp(1 - (time - t0)/tau)}
.func step(t0, c0, c1) {u(time - t0) * (level(c1) - level(c0))}
BOUT OUT 0 V = {level(127)}
+ + step(2u, 127, 128) + alpha(2u, 2, 20n) + step(4u, 128, 127)
+ + step(6.001u, 127, 63) + step(8u, 63, 64) + step(10u, 64, 63)
+ + step(12.001u, 63, 191) + step(14u, 191, 192) + step(16u, 192, 191)
ROUT OUT 0 1k

.control
tran 0.1n 17u 0 0.5n
compose edges values 2e-6 4e-6 8e-6 10e-6 14e-6 16e-6
compose codes_from values 127 128 63 64 191 192
compose codes_to values 128 127 64 63 192 191
compose skewed values 0 0 0 0 0 0
let hold_s = 2e-6
let lsb = 1.2 / 256
set probe = out
.endc
.include "../../benches/glitch_measure.inc"
.control
echo "CASE DONE"
.endc
.end
