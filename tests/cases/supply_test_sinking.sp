supply test-mode measure: a supply that takes current in at code 0
* At code 0 a source pushes 0.5 uA into VDD: no supply current, and no figure.
* expect: supply test mode: VDD takes in
* reject: idd_test_ua =
VDD VDD 0 1.8
IDRAW VDD 0 PWL(0 1m 25u 1m 25.01u 0.8u 35u 0.8u 35.01u 50u 35.5u -0.5u 45u -0.5u)

.control
tran 10n 45u 0 200n
compose test_from values 30e-6 40e-6
compose test_to values 35e-6 45e-6
compose test_codes values 255 0
.endc
.include "../../benches/supply_test_measure.inc"

.control
echo "CASE DONE"
.endc
.end
