startup measure: a power-down wake that never happens
* The ten cases of startup_power_down, but in the ninth PD stays high: OUT stays
* parked at 0 V, 200 mV below code 0, never leaves the band and would read 0 us.
* The end error must fail the figure.
* expect: startup: a case ends 200
.param n = 0
.param code = 0
.param lsb = {1.2/256}
.param tstart = {(n < 3) ? 2u : 10u}
.param offset = {1m*((n == 0)*2 - (n == 1) + 3*(n == 4) - 2*(n == 6) + (n == 8) - 7*(n == 9))}
.param level = {0.2 + code*lsb + offset}
.param live = {1 - (n == 8)}
.param ts = {0.5u*(n == 0) + 0.9u*(n == 1) + 0.8u*(n == 2) + 1.2u*(n == 3) + 0.9u*(n == 4)
+ + 0.6u*(n == 5) + 1.4u*(n == 6) + 1.0u*(n == 7) + 1.9u*(n == 8) + 1.1u*(n == 9)}
BOUT OUT 0 V = {live} * {level} * u(time - {tstart}) * (1 - exp(-(time - {tstart}) * ln(2*{level}/{lsb}) / {ts}))
ROUT OUT 0 1k
VREFH VREFH 0 1.4
VREFL VREFL 0 0.2

.control
set cases = ( )
compose m_code values 0 128 255 0 128 255 255 128 0 128
compose m_start values 2u 2u 2u 10u 10u 10u 10u 10u 10u 10u
let k = 0
repeat 10
  let now_code = m_code[k]
  alterparam n = $&k
  alterparam code = $&now_code
  reset
  tran 10n 30u 0 10n
  let code = m_code[k]
  let t_start = m_start[k]
  set cases = ( $cases $curplot )
  setplot const
  let k = k + 1
end
.endc
.include "../../benches/startup_measure.inc"
.control
let tol = 0.001
let want = 1000
set name = start_us
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
