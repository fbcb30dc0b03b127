startup measure: six clean start-ups, the slowest and the furthest off last
* OUT rises from 0 V at the case's start and settles exponentially on its level,
* with the time constant that brings it inside 0.5 LSB a known time later. The
* cases (wake, code) take 0.4, 0.7 and 1.1 us at wake 0 and 0.9, 1.3 and 2.5 us at
* wake 1, and end +1, -2, +3, -4, +6 and -10 mV from their codes' ideal levels. The
* last is furthest off, below its level and inside the specification's 12 mV offset
* limit, so the time stands.
.param code = 0
.param wake = 0
.param lsb = {1.2/256}
.param tstart = {2u + 8u*wake}
.param level = {0.2 + code*lsb + 1m*(wake == 0)*((code == 0) - 2*(code == 128) + 3*(code == 255))
+ + 1m*(wake == 1)*(-4*(code == 0) + 6*(code == 128) - 10*(code == 255))}
.param ts = {(wake == 0)*(0.4u*(code == 0) + 0.7u*(code == 128) + 1.1u*(code == 255))
+ + (wake == 1)*(0.9u*(code == 0) + 1.3u*(code == 128) + 2.5u*(code == 255))}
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
let want = 2.5
set name = start_us
.endc
.include "check.inc"
.control
let tol = 0.01
let want = 10
set name = end_error_mv
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
