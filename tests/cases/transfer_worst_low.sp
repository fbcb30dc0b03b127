transfer measure: a bowed error whose steepest point is the bottom of the range
* The mirror of transfer_worst_high: e(v) = 0.3 mV - 0.2m (v - 0.8) + 2m (v - 0.8)^2,
* so de/dvin is -2.6e-3 at 0.2 V and 2.2e-3 at 1.4 V: incgain_db = -20 log10(2.6e-3)
* = 51.7005 dB at the bottom. e is 1.14 mV at 0.2 V, 0.295 mV at 0.85 V and 0.9 mV
* at 1.4 V, so vos_shift_mv is 0.845, and vos_mid_mv is 0.3.
VIN IN 0 0.8
BOUT OUT 0 V = v(in) - (0.3m - 0.2m * (v(in) - 0.8) + 2m * (v(in) - 0.8)^2)
RLOAD OUT 0 50k

* the stand-in is solved to full precision: at the default tolerances Newton stops
* 0.1 uV short, which moves the end-point slope by 1 %
.option reltol=1e-9 vntol=1e-12

.control
dc VIN 0.2 1.4 0.01
.endc
.include "../../benches/transfer_measure.inc"
.control
let tol = 0.01
let want = 51.7005
set name = incgain_db
.endc
.include "check.inc"
.control
let tol = 0.001
let want = 0.845
set name = vos_shift_mv
.endc
.include "check.inc"
.control
let want = 0.3
set name = vos_mid_mv
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
