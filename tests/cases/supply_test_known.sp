supply test-mode measure: two settled windows, the first the larger
* VDD feeds a source that draws 1 mA to 25 us, then 0.8 uA to 35 us, a 50 uA
* surge at the code change, and 0.3 uA to 45 us. The windows are the bench's,
* 30 to 35 us (code 255) and 40 to 45 us (code 0): 0.8 uA is the figure, taken
* from the first window and positive as a supply gives it.
* expect: supply test mode: code 0, 0.3 uA
VDD VDD 0 1.8
IDRAW VDD 0 PWL(0 1m 25u 1m 25.01u 0.8u 35u 0.8u 35.01u 50u 35.5u 0.3u 45u 0.3u)

.control
tran 10n 45u 0 200n
compose test_from values 30e-6 40e-6
compose test_to values 35e-6 45e-6
compose test_codes values 255 0
.endc
.include "../../benches/supply_test_measure.inc"
.control
let tol = 0.001
let want = 0.8
set name = idd_test_ua
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
