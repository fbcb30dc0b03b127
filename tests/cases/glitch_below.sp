glitch measure: glitches below the band only
* The codes run as in the glitch bench; two carries dip below their band and the
* other four are clean steps:
*   127 to 128: below the old level, 4 LSB, 10 ns, then the step 1 us later: 0.5097 nV*s
*   128 to 127: below the new level, 2 LSB, 30 ns: 0.7645 nV*s
* The worst area is the second step's, the worst peak the first's.
* The steps that only set a code up follow their edge by 1 ns, as OUT follows the pins.
* No step is skewed, so no skewed figure is printed.
* reject: skew_impulse_nvs =
* reject: skew_peak_lsb =
.param lsb = {1.2/256}
.func level(c) {0.2 + c*lsb}
.func alpha(t0, a, tau) {a*lsb * u(time - t0) * (time - t0)/tau * exp(1 - (time - t0)/tau)}
.func step(t0, c0, c1) {u(time - t0) * (level(c1) - level(c0))}
BOUT OUT 0 V = {level(127)}
+ + step(3u, 127, 128) - alpha(2u, 4, 10n)
+ + step(4u, 128, 127) - alpha(4u, 2, 30n)
+ + step(6.001u, 127, 63)
+ + step(8u, 63, 64) + step(10u, 64, 63)
+ + step(12.001u, 63, 191)
+ + step(14u, 191, 192) + step(16u, 192, 191)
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
let tol = 0.01
let want = 0.7645
set name = impulse_nvs
.endc
.include "check.inc"
.control
let want = 4
set name = peak_lsb
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
