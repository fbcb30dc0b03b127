startup measure: six clean start-ups, the slowest and the furthest off early
* OUT rises from 0 V at the case's start and settles exponentially on its level,
* with the time constant that brings it inside 0.5 LSB a known time later. The
* cases (wake, code) take 0.5, 1.5 and 0.8 us at wake 0 and 1.2, 0.9 and 0.6 us at
* wake 1, and end +3, +5, +1, 0, -2 and -4 mV from their codes' ideal levels.
.param code = 0
.param wake = 0
.param lsb = {1.2/256}
.param tstart = {2u + 8u*wake}
.param level = {0.2 + code*lsb + 1m*(wake == 0)*(3*(code == 0) + 5*(code == 128) + (code == 255))
+ + 1m*(wake == 1)*(-2*(code == 128) - 4*(code == 255))}
.param ts = {(wake == 0)*(0.5u*(code == 0) + 1.5u*(code == 128) + 0.8u*(code == 255))
+ + (wake == 1)*(1.2u*(code == 0) + 0.9u*(code == 128) + 0.6u*(code == 255))}
BOUT OUT 0 V = {level} * u(time - {tstart}) * (1 - exp(-(time - {tstart}) * ln(2*{level}/{lsb}) / {ts}))
ROUT OUT 0 1k
VREFH VREFH 0 1.4
VREFL VREFL 0 0.2

.control
set cases = ( )
foreach w 0 1
  foreach c 0 128 255
    alterparam wake = $w
    alterparam code = $c
    reset
    tran 10n 30u 0 10n
    let code = $c
    let t_start = 2e-6 + 8e-6 * $w
    set cases = ( $cases $curplot )
  end
end
.endc
.include "../../benches/startup_measure.inc"
.control
let tol = 0.002
let want = 1.5
set name = start_us
.endc
.include "check.inc"
.control
let tol = 0.01
let want = 5
set name = end_error_mv
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
