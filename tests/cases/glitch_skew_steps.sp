glitch measure: skewed carries read apart from the carries with the bits together
* The codes run as in the glitch bench: 127, 128, 127, 128, 127, 128, 127, 63, 64,
* 63, 191, 192, 191, one every 2 us. Each glitch is an alpha pulse
* a * (t/tau) * exp(1 - t/tau) with peak a and area a * tau * e, wholly outside
* its step's band. Bits together:
*   127 to 128: above the new level, 6 LSB, 5 ns: 0.3823 nV*s
*   128 to 127: below the new level, 2 LSB, 20 ns: 0.5097 nV*s
*   64 to 63: below the new level, 1 LSB, 50 ns: 0.6371 nV*s
*   63 to 64, 191 to 192, 192 to 191: clean steps
* D7 ahead (toward 255 up, 0 down, so beyond the new level):
*   127 to 128: above the new level, 3 LSB, 40 ns: 1.5290 nV*s
*   128 to 127: below the new level, 4 LSB, 10 ns: 0.5097 nV*s
* D7 behind (toward 0 up, 255 down, so beyond the old level, the step 0.5 us later):
*   127 to 128: below the old level, 2 LSB, 20 ns: 0.5097 nV*s
*   128 to 127: above the old level, 5 LSB, 10 ns: 0.6371 nV*s
* Together: 0.6371 nV*s and 6 LSB; skewed: 1.5290 nV*s and 5 LSB. Either group
* folded into the other would read the other's larger figure.
.param lsb = {1.2/256}
.func level(c) {0.2 + c*lsb}
.func alpha(t0, a, tau) {a*lsb * u(time - t0) * (time - t0)/tau * exp(1 - (time - t0)/tau)}
.func step(t0, c0, c1) {u(time - t0) * (level(c1) - level(c0))}
BOUT OUT 0 V = {level(127)}
+ + step(2u, 127, 128) + alpha(2u, 6, 5n)
+ + step(4u, 128, 127) - alpha(4u, 2, 20n)
+ + step(6u, 127, 128) + alpha(6u, 3, 40n)
+ + step(8u, 128, 127) - alpha(8u, 4, 10n)
+ + step(10.5u, 127, 128) - alpha(10u, 2, 20n)
+ + step(12.5u, 128, 127) + alpha(12u, 5, 10n)
+ + step(14.001u, 127, 63)
+ + step(16u, 63, 64)
+ + step(18u, 64, 63) - alpha(18u, 1, 50n)
+ + step(20.001u, 63, 191)
+ + step(22u, 191, 192) + step(24u, 192, 191)
ROUT OUT 0 1k

.control
tran 0.1n 26u 0 0.5n
compose edges values 2e-6 4e-6 6e-6 8e-6 10e-6 12e-6 16e-6 18e-6 22e-6 24e-6
compose codes_from values 127 128 127 128 127 128 63 64 191 192
compose codes_to values 128 127 128 127 128 127 64 63 192 191
compose skewed values 0 0 1 1 2 2 0 0 0 0
let hold_s = 2e-6
let lsb = 1.2 / 256
set probe = out
.endc
.include "../../benches/glitch_measure.inc"
.control
let tol = 0.01
let want = 0.6371
set name = impulse_nvs
.endc
.include "check.inc"
.control
let want = 6
set name = peak_lsb
.endc
.include "check.inc"
.control
let want = 1.5290
set name = skew_impulse_nvs
.endc
.include "check.inc"
.control
let want = 5
set name = skew_peak_lsb
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
