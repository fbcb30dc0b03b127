transfer measure: a bowed error whose steepest point is the top of the range
* e(v) = -0.1 mV + 0.2m (v - 0.8) + 1m (v - 0.8)^2, so de/dvin runs from -1.0e-3 at
* 0.2 V to 1.4e-3 at 1.4 V: incgain_db = -20 log10(1.4e-3) = 57.0774 dB at the top.
* e is 0.14 mV at 0.2 V, -0.11 mV at 0.7 V and 0.38 mV at 1.4 V, so vos_shift_mv is
* 0.49, and vos_mid_mv is -0.1, the error at 0.8 V.
VIN IN 0 0.8
BOUT OUT 0 V = v(in) - (-0.1m + 0.2m * (v(in) - 0.8) + 1m * (v(in) - 0.8)^2)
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
let want = 57.0774
set name = incgain_db
.endc
.include "check.inc"
.control
let tol = 0.001
let want = 0.49
set name = vos_shift_mv
.endc
.include "check.inc"
.control
let want = -0.1
set name = vos_mid_mv
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
