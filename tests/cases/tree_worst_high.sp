tree measure: eight taps, the slowest path at the top code and the worst leak at the bottom
* Tap k reaches TN through R(k)/2, a middle node and R(k)/2 when the code is k, with
* R(k) = 10 + 2k kOhm, and L(k) = 1.6 - 0.2k nA flows into the middle node. With TN
* at the tap the leak splits evenly between the tap's source and VTN, so only their
* sum gives L(k). ron_kohm = R(7) = 24 and leak_na = L(0) = 1.6.
.param lsb = 0.15
VT0 T0 0 {0.2 + 0*lsb}
VT1 T1 0 {0.2 + 1*lsb}
VT2 T2 0 {0.2 + 2*lsb}
VT3 T3 0 {0.2 + 3*lsb}
VT4 T4 0 {0.2 + 4*lsb}
VT5 T5 0 {0.2 + 5*lsb}
VT6 T6 0 {0.2 + 6*lsb}
VT7 T7 0 {0.2 + 7*lsb}
VCODE CODE 0 0
BFORCE FORCE 0 V = 0.2 + {lsb} * v(CODE)
VTN FORCE TN 0

* PATH
BT0 T0 MID I = (abs(v(code) - 0) < 0.5) * (v(T0) - v(MID)) / 5k
BT1 T1 MID I = (abs(v(code) - 1) < 0.5) * (v(T1) - v(MID)) / 6k
BT2 T2 MID I = (abs(v(code) - 2) < 0.5) * (v(T2) - v(MID)) / 7k
BT3 T3 MID I = (abs(v(code) - 3) < 0.5) * (v(T3) - v(MID)) / 8k
BT4 T4 MID I = (abs(v(code) - 4) < 0.5) * (v(T4) - v(MID)) / 9k
BT5 T5 MID I = (abs(v(code) - 5) < 0.5) * (v(T5) - v(MID)) / 10k
BT6 T6 MID I = (abs(v(code) - 6) < 0.5) * (v(T6) - v(MID)) / 11k
BT7 T7 MID I = (abs(v(code) - 7) < 0.5) * (v(T7) - v(MID)) / 12k
BTN MID TN I = (v(MID) - v(TN)) / (5k + 1k * v(code))
BLEAK 0 MID I = 1.6n - 0.2n * v(code)

.control
let codes = vector(8)
.endc
.include "../../benches/tree_measure.inc"
.control
let tol = 0.01
let want = 24
set name = ron_kohm
.endc
.include "check.inc"
.control
let tol = 0.001
let want = 1.6
set name = leak_na
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
