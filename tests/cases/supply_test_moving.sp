supply test-mode measure: a current still falling in its window
* At code 255 the current falls linearly from 1.0 uA at 30 us to 0.8 uA at 35 us:
* its halves' averages are about 0.95 and 0.85 uA, 0.1 uA apart against the 2 % and
* 2 nA allowed (0.020 uA), so the current has not settled and no figure is printed.
* expect: supply test mode: code 255, the current moves by 0.10
* reject: idd_test_ua =
VDD VDD 0 1.8
IDRAW VDD 0 PWL(0 1m 25u 1m 25.01u 1.0u 30u 1.0u 35u 0.8u 35.01u 50u 35.5u 0.3u 45u 0.3u)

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
