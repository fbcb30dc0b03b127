offset measure: no VREFH node in the record
* OUT alone is there, so the ideal level can't be formed and no figure is printed.
* expect: offset: v(out), v(vrefh) or v(vrefl) not read
* reject: offset_mv =
* reject: signed_offset_mv =
VREFL VREFL 0 0.2
BOUT OUT 0 V = 0.8032
ROUT OUT 0 50k

.control
tran 10n 20u 0 10n
let avg_from = 18e-6
let avg_to = 20e-6
.endc
.include "../../benches/offset_measure.inc"
.control
echo "CASE DONE"
.endc
.end
