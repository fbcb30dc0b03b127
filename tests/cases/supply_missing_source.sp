supply measure: a supply source under another name
* The load is fed by VSUP, so the record holds no i(vdd) and no figure is printed.
* expect: supply: i(vdd) or v(out) not read
* reject: idd_ua =
* reject: vout255 =
VSUP VDD 0 1.8
RLOAD VDD 0 15.6k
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
