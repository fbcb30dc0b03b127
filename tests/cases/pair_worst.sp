pair measure: eight taps, the longest path in the middle of the codes read
* R(k) = 5 + k kOhm except at code 3, whose path is 20 kOhm; codes 1, 3 and 6 are read, so
* ron_kohm = 20 at code 3. The test current enters TN and leaves through the tap into
* the ladder, whose Thevenin resistance lifts both ends of the path alike.
* expect: pair: largest path at code 3
* A stand-in for the pair: eight taps on a ladder of 1 kOhm units between 0.2 and
* 1.4 V, and tap k reaching TN through R(k) when the code is k.
.subckt gs_pair VREFH VREFL CODE TN
RU0 VREFL T0 1k
RU1 T0 T1 1k
RU2 T1 T2 1k
RU3 T2 T3 1k
RU4 T3 T4 1k
RU5 T4 T5 1k
RU6 T5 T6 1k
RU7 T6 T7 1k
RU8 T7 VREFH 1k
BP0 T0 TN I = (abs(v(code) - 0) < 0.5) * (v(T0) - v(TN)) / 5k
BP1 T1 TN I = (abs(v(code) - 1) < 0.5) * (v(T1) - v(TN)) / 6k
BP2 T2 TN I = (abs(v(code) - 2) < 0.5) * (v(T2) - v(TN)) / 7k
BP3 T3 TN I = (abs(v(code) - 3) < 0.5) * (v(T3) - v(TN)) / 20k
BP4 T4 TN I = (abs(v(code) - 4) < 0.5) * (v(T4) - v(TN)) / 9k
BP5 T5 TN I = (abs(v(code) - 5) < 0.5) * (v(T5) - v(TN)) / 10k
BP6 T6 TN I = (abs(v(code) - 6) < 0.5) * (v(T6) - v(TN)) / 11k
BP7 T7 TN I = (abs(v(code) - 7) < 0.5) * (v(T7) - v(TN)) / 12k
.ends gs_pair
VREFH VREFH 0 1.4
VREFL VREFL 0 0.2
VCODE CODE 0 0
XDUT VREFH VREFL CODE TN gs_pair
ITN 0 TN 0

.control
compose codes values 1 3 6
.endc
.include "../../benches/pair_measure.inc"
.control
let want = 20
let tol = 1e-6
set name = ron_kohm
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
