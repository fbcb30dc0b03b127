supply measure: a transient that stops inside the window
* The load of supply_ripple, but the record ends at 22 us, 3 us before the window
* does, so no figure is printed.
* expect: supply: the transient ends at
* reject: idd_ua =
* reject: vout255 =
VDD VDD 0 1.8
RLOAD VDD 0 15.6k
BOUT OUT 0 V = 1.3953
ROUT OUT 0 50k

.control
tran 10n 22u 0 10n
let avg_from = 20e-6
let avg_to = 25e-6
.endc
.include "../../benches/supply_measure.inc"
.control
echo "CASE DONE"
.endc
.end
