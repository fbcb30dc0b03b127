startup measure: one case's transient stops at 20 us
* The cases of startup_cases, but the wake to code 128 is cut off at 20 us, before
* its level is read, as an aborted run would leave it. No figure is printed.
* expect: ends at 2E-05 s, before 30 us
* reject: start_us =
* reject: end_error_mv =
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
    if ($w = 1) and ($c = 128)
      tran 10n 20u 0 10n
    else
      tran 10n 30u 0 10n
    end
    let code = $c
    let t_start = 2e-6 + 8e-6 * $w
    set cases = ( $cases $curplot )
  end
end
.endc
.include "../../benches/startup_measure.inc"
.control
echo "CASE DONE"
.endc
.end
