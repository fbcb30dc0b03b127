glitch measure: slow monotonic steps have no impulse
* The six carries of the glitch bench, each an exponential approach to its new
* level with a time constant of 150 ns and no overshoot. OUT never leaves the band
* between its old and new levels, so both figures read zero.
.param lsb = {1.2/256}
.func level(c) {0.2 + c*lsb}
.func slow(t0, c0, c1) {u(time - t0) * (level(c1) - level(c0)) * (1 - exp(-(time - t0)/150n))}
BOUT OUT 0 V = {level(127)}
+ + slow(2u, 127, 128) + slow(4u, 128, 127) + slow(6.001u, 127, 63)
+ + slow(8u, 63, 64) + slow(10u, 64, 63) + slow(12.001u, 63, 191)
+ + slow(14u, 191, 192) + slow(16u, 192, 191)
ROUT OUT 0 1k

.control
tran 0.1n 18u 0 0.5n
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
let tol = 0.002
let want = 0
set name = impulse_nvs
.endc
.include "check.inc"
.control
let tol = 0.01
set name = peak_lsb
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
