glitch measure: six steps, the largest area and the largest peak on different steps
* The codes run as in the glitch bench: 127, 128, 127, 63, 64, 63, 191, 192, 191,
* one every 2 us, and the six carries are read. Each glitch is an alpha pulse
* a * (t/tau) * exp(1 - t/tau) with peak a and area a * tau * e, lying wholly
* outside its step's band:
*   127 to 128: above the new level, 2 LSB, 20 ns: 0.5097 nV*s
*   128 to 127: below the new level, 5 LSB, 10 ns: 0.6371 nV*s
*   63 to 64: below the old level, 1.5 LSB, 50 ns, then the step 1 us later: 0.9556 nV*s
*   64 to 63: above the old level, 3 LSB, 40 ns, then the step 1 us later: 1.5290 nV*s
*   191 to 192: above the new level, 6 LSB, 5 ns: 0.3823 nV*s
*   192 to 191: a clean step, no area
* The worst area is the fourth step's, the worst peak the fifth's. The steps that
* only set a code up follow their edge by 1 ns, as OUT follows the pins.
* No step is skewed, so no skewed figure is printed.
* reject: skew_impulse_nvs =
* reject: skew_peak_lsb =
.param lsb = {1.2/256}
.func level(c) {0.2 + c*lsb}
.func alpha(t0, a, tau) {a*lsb * u(time - t0) * (time - t0)/tau * exp(1 - (time - t0)/tau)}
.func step(t0, c0, c1) {u(time - t0) * (level(c1) - level(c0))}
BOUT OUT 0 V = {level(127)}
+ + step(2u, 127, 128) + alpha(2u, 2, 20n)
+ + step(4u, 128, 127) - alpha(4u, 5, 10n)
+ + step(6.001u, 127, 63)
+ + step(9u, 63, 64) - alpha(8u, 1.5, 50n)
+ + step(11u, 64, 63) + alpha(10u, 3, 40n)
+ + step(12.001u, 63, 191)
+ + step(14u, 191, 192) + alpha(14u, 6, 5n)
+ + step(16u, 192, 191)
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
let want = 1.5290
set name = impulse_nvs
.endc
.include "check.inc"
.control
let want = 6
set name = peak_lsb
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
