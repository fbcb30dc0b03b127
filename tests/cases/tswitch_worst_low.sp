tswitch measure: resistance highest at the bottom, leakage worst with ATEST at VDD
* The opposite order of tswitch_worst_high: R(v) = 3.5 - 2 (v - 0.2)/1.2 kOhm, so
* ron_kohm = R(0.2) = 3.5. 10 + 5 v pA leaves TN with ATEST at 0 V and
* 60 + 50 (1.4 - v) pA enters it with ATEST at VDD: leak_low_na = 0.017,
* leak_high_na = 0.12 at 0.2 V and leak_na = 0.12.
VTN TNS 0 0.8

* TEST MODE
VAMT TNS TNT 0
VFORCE TNS ATT 10m
BSWITCH TNT ATT I = (v(TNT) - v(ATT)) / (3.5k - 2k * (v(TNT) - 0.2) / 1.2)

* NORMAL MODE
VAML TNS TNL 0
BLEAKL TNL 0 I = 10p + 5p * v(TNL)
VAMH TNS TNH 0
BLEAKH 0 TNH I = 60p + 50p * (1.4 - v(TNH))

* the stand-in is solved to full precision, as the default tolerances leave the
* switch current 30 ppm off
.option reltol=1e-9 vntol=1e-12

.control
dc VTN 0.2 1.4 0.01
.endc
.include "../../benches/tswitch_measure.inc"
.control
let tol = 0.001
let want = 3.5
set name = ron_kohm
.endc
.include "check.inc"
.control
let tol = 1e-5
let want = 0.12
set name = leak_na
.endc
.include "check.inc"
.control
set name = leak_high_na
.endc
.include "check.inc"
.control
let want = 0.017
set name = leak_low_na
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
