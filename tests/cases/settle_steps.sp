settle measure: five steps, the slowest late and the return slower than the rise
* After each edge OUT sits a known deviation from its new level and decays from it,
* with the time constant that brings it inside 0.5 LSB a known time after the edge:
* 300, 450, 600, 800 and 500 ns. The full-scale and half-scale steps start from the
* old level; the carries start 20 LSB away, as a glitch would leave them. VSW is
* kicked by alpha pulses of +60, -150, +30, +20 and -10 mV. settle_ns reads the first
* two steps only, so the 800 ns of the carry must not reach it, and the largest kick
* is a fall.
.param lsb = {1.2/256}
.func level(c) {0.2 + c*lsb}
.func settle(t0, ts, c0, c1, d) {u(time - t0) * (level(c1) - level(c0)
+ + d*lsb*exp(-(time - t0) * ln(2*abs(d)) / ts))}
.func kick(t0, a) {a * u(time - t0) * (time - t0) / 50n * exp(1 - (time - t0) / 50n)}
BOUT OUT 0 V = {level(0)} + settle(2u, 300n, 0, 255, -255) + settle(4.5u, 450n, 255, 0, 255)
+ + settle(7u, 600n, 0, 127, -127) + settle(9.5u, 800n, 127, 128, -20)
+ + settle(12u, 500n, 128, 127, 20)
BVSW VSW 0 V = 0.68 + kick(2u, 60m) + kick(4.5u, -150m) + kick(7u, 30m) + kick(9.5u, 20m)
+ + kick(12u, -10m)
ROUT OUT 0 1k
RVSW VSW 0 1k

.control
tran 1n 14.5u 0 1n
compose edges values 2e-6 4.5e-6 7e-6 9.5e-6 12e-6
compose codes values 0 255 0 127 128 127
let hold_s = 2.5e-6
let lsb = 1.2 / 256
set probe = out
set gate = vsw
.endc
.include "../../benches/settle_measure.inc"
.control
let tol = 1
let want = 450
set name = settle_ns
.endc
.include "check.inc"
.control
let want = 800
set name = worst_ns
.endc
.include "check.inc"
.control
let tol = 0.1
let want = 150
set name = vsw_kick_mv
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
