transfer measure: a record without the output node
* The follower drives VOUT, so the record holds no v(out) and no figure is printed.
* expect: transfer: v(in) or v(out) not read
* reject: incgain_db =
* reject: vos_shift_mv =
* reject: vos_mid_mv =
VIN IN 0 0.8
BOUT VOUT 0 V = v(in) - 0.1m
RLOAD VOUT 0 50k

.control
dc VIN 0.2 1.4 0.01
.endc
.include "../../benches/transfer_measure.inc"
.control
echo "CASE DONE"
.endc
.end
