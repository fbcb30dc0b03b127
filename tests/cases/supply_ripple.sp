supply measure: a steady load with ripple, after a start-up surge
* VDD feeds 15.6 kOhm, 115.385 uA at 1.8 V, and a source that draws 1 mA up to 19 us
* and then a sine of 20 uA at 1 MHz, whose average over the 5 us window is zero.
* OUT sits at 1.3953 V with 2 mV of the same ripple. The surge must not reach the
* figure, and the current must come out positive.
VDD VDD 0 1.8
RLOAD VDD 0 15.6k
BDRAW VDD 0 I = (time < 19u ? 1m : 0) + (time > 20u ? 20u * sin(2 * pi * 1e6 * (time - 20u)) : 0)
BOUT OUT 0 V = 1.3953 + (time > 20u ? 2m * sin(2 * pi * 1e6 * (time - 20u)) : 0)
ROUT OUT 0 50k

.control
tran 10n 25u 0 10n
let avg_from = 20e-6
let avg_to = 25e-6
.endc
.include "../../benches/supply_measure.inc"
.control
let tol = 0.01
let want = 115.385
set name = idd_ua
.endc
.include "check.inc"
.control
let tol = 1e-5
let want = 1.3953
set name = vout255
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
