offset measure: OUT above the ideal level, after a start-up tail
* References at 1.4 and 0.2 V, so the ideal is 0.8 V; OUT rises from 0 and sits
* 3.2 mV high from 15 us, with a 1 mV sine at 1 MHz whose average over the 2 us
* window is zero.
VREFH VREFH 0 1.4
VREFL VREFL 0 0.2
BOUT OUT 0 V = (time < 15u ? 0.8032 * time / 15u : 0.8032 + 1m * sin(2 * pi * 1e6 * (time - 15u)))
ROUT OUT 0 50k

.control
tran 10n 20u 0 10n
let avg_from = 18e-6
let avg_to = 20e-6
.endc
.include "../../benches/offset_measure.inc"
.control
let tol = 0.01
let want = 3.2
set name = offset_mv
.endc
.include "check.inc"
.control
let tol = 0.01
let want = 3.2
set name = signed_offset_mv
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
