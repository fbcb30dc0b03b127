supply test-mode measure: a list of codes one entry short
* Two windows and one code: no figure is printed.
* expect: supply test mode: test_from, test_to and test_codes hold 2, 2 and 1 entries
* reject: idd_test_ua =
VDD VDD 0 1.8
IDRAW VDD 0 PWL(0 1m 25u 1m 25.01u 0.8u 35u 0.8u 35.01u 50u 35.5u 0.3u 45u 0.3u)

.control
tran 10n 45u 0 200n
compose test_from values 30e-6 40e-6
compose test_to values 35e-6 45e-6
compose test_codes values 255
.endc
.include "../../benches/supply_test_measure.inc"

.control
echo "CASE DONE"
.endc
.end
