sample_codes measure: a transient that stops before the last code
* A run that ends early must leave vout short and print no figure.
* expect: linearity: vout holds 255 points, not 256
* reject: dnl_lsb =
.param lsb = {1.2/256}
BSTAIR STAIR 0 V = 0.2 + {lsb}*floor(time/1u)
RSTAIR STAIR 0 1k

.control
tran 10n 200u 0 10n
let hold_s = 1e-6
set probe = stair
.endc
.include "../../benches/sample_codes.inc"
.include "../../benches/linearity.inc"
.control
echo "CASE DONE"
.endc
.end
