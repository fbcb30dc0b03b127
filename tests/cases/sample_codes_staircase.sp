sample_codes measure: a staircase of 256 codes held 1 us each
* Code 10 sits 0.3 LSB high and code 200 0.45 LSB low. Reading the wrong code of a
* hold, or the wrong end of it, moves vout[10] off its value.
* The source has no breakpoints at its steps, so the samples carry some 0.1 uV of
* time-step error, and the tolerances are 0.001 LSB and 1 uV.
.param lsb = {1.2/256}
BSTAIR STAIR 0 V = 0.2 + {lsb}*(floor(time/1u) + 0.3*(floor(time/1u) == 10) - 0.45*(floor(time/1u) == 200))
RSTAIR STAIR 0 1k

.control
tran 10n 256u 0 10n
let hold_s = 1e-6
set probe = stair
.endc
.include "../../benches/sample_codes.inc"
.include "../../benches/linearity.inc"
.control
let tol = 1e-3
let want = 0.45
set name = dnl_lsb
.endc
.include "check.inc"
.control
let tol = 1e-6
let want = 0.2 + 10.3 * 1.2 / 256
set name = vout[10]
.endc
.include "check.inc"
.control
let want = 0.2 + 199.55 * 1.2 / 256
set name = vout[200]
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
