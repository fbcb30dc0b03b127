startup measure: a record without OUT
* The cases of startup_cases with the output node named OUTPUT, so there is no OUT
* to read and no figure may be printed.
* expect: startup: case tran6, OUT's level not read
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
BOUT OUTPUT 0 V = {level} * u(time - {tstart}) * (1 - exp(-(time - {tstart}) * ln(2*{level}/{lsb}) / {ts}))
ROUT OUTPUT 0 1k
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
echo "CASE DONE"
.endc
.end
