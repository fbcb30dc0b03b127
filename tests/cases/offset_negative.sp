offset measure: OUT below the ideal level, references moved
* References at 1.2 and 0.3 V, so the ideal is 0.3 + 128 x 0.9 / 256 = 0.75 V, not
* the 0.8 V of the usual references. OUT sits at 0.7455 V: 4.5 mV low.
VREFH VREFH 0 1.2
VREFL VREFL 0 0.3
BOUT OUT 0 V = 0.7455
ROUT OUT 0 50k

.control
tran 10n 20u 0 10n
let avg_from = 18e-6
let avg_to = 20e-6
.endc
.include "../../benches/offset_measure.inc"
.control
let tol = 0.01
let want = 4.5
set name = offset_mv
.endc
.include "check.inc"
.control
let tol = 0.01
let want = -4.5
set name = signed_offset_mv
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
