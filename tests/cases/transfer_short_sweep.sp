transfer measure: a sweep that stops at 1.0 V
* The follower of transfer_worst_high swept over 0.2 to 1.0 V only, as a sweep that
* fails to converge part way leaves it. No figure may be printed.
* expect: transfer: the sweep runs from
* reject: incgain_db =
* reject: vos_shift_mv =
* reject: vos_mid_mv =
VIN IN 0 0.8
BOUT OUT 0 V = v(in) - (-0.1m + 0.2m * (v(in) - 0.8) + 1m * (v(in) - 0.8)^2)
RLOAD OUT 0 50k

.control
dc VIN 0.2 1.0 0.01
.endc
.include "../../benches/transfer_measure.inc"
.control
echo "CASE DONE"
.endc
.end
