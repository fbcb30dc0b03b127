tswitch measure: a sweep that starts at 0.5 V
* The circuit of tswitch_worst_high swept over 0.5 to 1.4 V only, which leaves out
* the bottom of the string's range. No figure may be printed.
* expect: tswitch: the sweep runs from
* reject: ron_kohm =
* reject: leak_na =
VTN TNS 0 0.8

* TEST MODE
VAMT TNS TNT 0
VFORCE TNS ATT 10m
BSWITCH TNT ATT I = (v(TNT) - v(ATT)) / (1k + 2k * (v(TNT) - 0.2) / 1.2)

* NORMAL MODE
VAML TNS TNL 0
BLEAKL TNL 0 I = 40p + 30p * v(TNL)
VAMH TNS TNH 0
BLEAKH 0 TNH I = 20p + 10p * v(TNH)

.control
dc VTN 0.5 1.4 0.01
.endc
.include "../../benches/tswitch_measure.inc"
.control
echo "CASE DONE"
.endc
.end
