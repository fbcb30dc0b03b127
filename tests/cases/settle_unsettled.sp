settle measure: a half-scale step still moving at the end of its hold
* The step to 127 has a time constant of 2.2 us, so OUT is still some 40 LSB short
* of its level at the next edge, and the steps after it start from there. The band
* sits round each hold's last 0.5 us, which OUT crosses late in the hold, so
* worst_ns must read beyond 1000 ns, the settling limit.
.param lsb = {1.2/256}
.func level(c) {0.2 + c*lsb}
.func settle(t0, ts, c0, c1, d) {u(time - t0) * (level(c1) - level(c0)
+ + d*lsb*exp(-(time - t0) * ln(2*abs(d)) / ts))}
BOUT OUT 0 V = {level(0)} + settle(2u, 300n, 0, 255, -255) + settle(4.5u, 450n, 255, 0, 255)
+ + settle(7u, 12u, 0, 127, -127) + settle(9.5u, 800n, 127, 128, -20)
+ + settle(12u, 500n, 128, 127, 20)
VVSW VSW 0 0.68
ROUT OUT 0 1k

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
let tol = 1000
let want = 2000
set name = worst_ns
.endc
.include "check.inc"
.control
let tol = 1
let want = 450
set name = settle_ns
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
