supply test-mode measure: two settled windows, the second the larger
* As supply_test_known with 0.3 uA at code 255 and 1.2 uA at code 0: the figure
* is 1.2 uA, from the second window.
* expect: supply test mode: code 255, 0.3 uA
VDD VDD 0 1.8
IDRAW VDD 0 PWL(0 1m 25u 1m 25.01u 0.3u 35u 0.3u 35.01u 50u 35.5u 1.2u 45u 1.2u)

.control
tran 10n 45u 0 200n
compose test_from values 30e-6 40e-6
compose test_to values 35e-6 45e-6
compose test_codes values 255 0
.endc
.include "../../benches/supply_test_measure.inc"
.control
let tol = 0.001
let want = 1.2
set name = idd_test_ua
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
