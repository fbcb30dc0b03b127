supply test-mode measure: a transient that stops inside the last window
* The record ends at 42 us, inside code 0's window: no figure is printed.
* expect: supply test mode: the transient ends at 4.2E-05 s, before the window of code 0 ends
* reject: idd_test_ua =
VDD VDD 0 1.8
IDRAW VDD 0 PWL(0 1m 25u 1m 25.01u 0.8u 35u 0.8u 35.01u 50u 35.5u 0.3u 45u 0.3u)

.control
tran 10n 42u 0 200n
compose test_from values 30e-6 40e-6
compose test_to values 35e-6 45e-6
compose test_codes values 255 0
.endc
.include "../../benches/supply_test_measure.inc"

.control
echo "CASE DONE"
.endc
.end
