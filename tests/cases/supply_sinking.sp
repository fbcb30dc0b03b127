supply measure: a supply that takes current in
* A source pushes 200 uA into VDD against its 115.385 uA load, so VDD sinks
* 84.615 uA. That is no supply current, and no figure is printed.
* expect: supply: VDD takes in
* reject: idd_ua =
* reject: vout255 =
VDD VDD 0 1.8
RLOAD VDD 0 15.6k
IPUSH 0 VDD 200u
BOUT OUT 0 V = 1.3953
ROUT OUT 0 50k

.control
tran 10n 25u 0 10n
let avg_from = 20e-6
let avg_to = 25e-6
.endc
.include "../../benches/supply_measure.inc"
.control
echo "CASE DONE"
.endc
.end
