pair measure: the longest path at the last code read
* R(k) = 5 + k kOhm; codes 6, 0 and 7 are read in that order, so ron_kohm = 12 at code 7.
* expect: pair: largest path at code 7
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
BP3 T3 TN I = (abs(v(code) - 3) < 0.5) * (v(T3) - v(TN)) / 8k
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
compose codes values 6 0 7
.endc
.include "../../benches/pair_measure.inc"
.control
let want = 12
let tol = 1e-6
set name = ron_kohm
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
