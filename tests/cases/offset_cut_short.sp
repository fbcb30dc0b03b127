offset measure: a transient that stops inside the window
* The circuit of offset_positive, but the record ends at 19 us, so no figure.
* expect: offset: the transient ends at
* reject: offset_mv =
VREFH VREFH 0 1.4
VREFL VREFL 0 0.2
BOUT OUT 0 V = 0.8032
ROUT OUT 0 50k

.control
tran 10n 19u 0 10n
let avg_from = 18e-6
let avg_to = 20e-6
.endc
.include "../../benches/offset_measure.inc"
.control
echo "CASE DONE"
.endc
.end
