tswitch measure: resistance highest at the top, leakage worst with ATEST at 0 V
* In test mode the switch is R(v) = 1 + 2 (v - 0.2)/1.2 kOhm, so ron_kohm = R(1.4)
* = 3. In normal mode 40 + 30 v pA leaves TN with ATEST at 0 V and 20 + 10 v pA
* enters it with ATEST at VDD: leak_low_na = 0.082, leak_high_na = 0.034 and
* leak_na = 0.082.
VTN TNS 0 0.8

* TEST MODE
VAMT TNS TNT 0
VFORCE TNS ATT 10m
BSWITCH TNT ATT I = (v(TNT) - v(ATT)) / (1k + 2k * (v(TNT) - 0.2) / 1.2)

* NORMAL MODE
VAML TNS TNL 0
BLEAKL TNL 0 I = 40p + 30p * v(TNL)
VAMH TNS TNH 0
BLEAKH 0 TNH I = 20p + 10p * v(TNH)

* the stand-in is solved to full precision, as the default tolerances leave the
* switch current 30 ppm off
.option reltol=1e-9 vntol=1e-12

.control
dc VTN 0.2 1.4 0.01
.endc
.include "../../benches/tswitch_measure.inc"
.control
let tol = 0.001
let want = 3
set name = ron_kohm
.endc
.include "check.inc"
.control
let tol = 1e-5
let want = 0.082
set name = leak_na
.endc
.include "check.inc"
.control
set name = leak_low_na
.endc
.include "check.inc"
.control
let want = 0.034
set name = leak_high_na
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
