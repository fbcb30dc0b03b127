settle measure: a major carry that never reaches OUT
* OUT stays at code 127 through the step to 128 and follows the other steps, so
* that step never leaves its band and no figure is printed.
* expect: settle: step 127 to 128 never leaves its band
* reject: settle_ns =
* reject: worst_ns =
* reject: vsw_kick_mv =
.param lsb = {1.2/256}
.func level(c) {0.2 + c*lsb}
.func settle(t0, ts, c0, c1, d) {u(time - t0) * (level(c1) - level(c0)
+ + d*lsb*exp(-(time - t0) * ln(2*abs(d)) / ts))}
BOUT OUT 0 V = {level(0)} + settle(2u, 300n, 0, 255, -255) + settle(4.5u, 450n, 255, 0, 255)
+ + settle(7u, 600n, 0, 127, -127)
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
echo "CASE DONE"
.endc
.end
