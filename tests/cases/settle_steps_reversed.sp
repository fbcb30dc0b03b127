settle measure: five steps, the slowest first and the rise slower than the return
* The same record as settle_steps with the order of the figures turned round: the
* steps settle in 700, 350, 200, 300 and 250 ns, so the full-scale rise is both
* settle_ns and worst_ns, and VSW's kicks are +20, -30, +40, -50 and +90 mV, the
* largest a rise on the last step.
.param lsb = {1.2/256}
.func level(c) {0.2 + c*lsb}
.func settle(t0, ts, c0, c1, d) {u(time - t0) * (level(c1) - level(c0)
+ + d*lsb*exp(-(time - t0) * ln(2*abs(d)) / ts))}
.func kick(t0, a) {a * u(time - t0) * (time - t0) / 50n * exp(1 - (time - t0) / 50n)}
BOUT OUT 0 V = {level(0)} + settle(2u, 700n, 0, 255, -255) + settle(4.5u, 350n, 255, 0, 255)
+ + settle(7u, 200n, 0, 127, -127) + settle(9.5u, 300n, 127, 128, 20)
+ + settle(12u, 250n, 128, 127, -20)
BVSW VSW 0 V = 0.68 + kick(2u, 20m) + kick(4.5u, -30m) + kick(7u, 40m) + kick(9.5u, -50m)
+ + kick(12u, 90m)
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
let want = 700
set name = settle_ns
.endc
.include "check.inc"
.control
set name = worst_ns
.endc
.include "check.inc"
.control
let tol = 0.1
let want = 90
set name = vsw_kick_mv
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
