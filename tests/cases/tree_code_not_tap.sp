tree measure: a code between two taps
* The path of tree_worst_high read at codes 1, 2.5 and 6: 2.5 names no tap, so no
* figure may be printed.
* expect: tree: code 2.5 is not a tap number
* reject: ron_kohm =
* reject: leak_na =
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
compose codes values 1 2.5 6
.endc
.include "../../benches/tree_measure.inc"
.control
echo "CASE DONE"
.endc
.end
