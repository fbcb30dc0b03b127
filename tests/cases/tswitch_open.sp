tswitch measure: a switch that never closes
* The switch of tswitch_worst_high is left out, so nothing flows in test mode, as when
* the series gates stay off. Its resistance can't be read, and no figure may be printed.
* expect: tswitch: the switch carries no current at some input
* reject: ron_kohm =
* reject: leak_na =
VTN TNS 0 0.8

* TEST MODE
VAMT TNS TNT 0
VFORCE TNS ATT 10m

* NORMAL MODE
VAML TNS TNL 0
BLEAKL TNL 0 I = 40p + 30p * v(TNL)
VAMH TNS TNH 0
BLEAKH 0 TNH I = 20p + 10p * v(TNH)

.control
dc VTN 0.2 1.4 0.01
.endc
.include "../../benches/tswitch_measure.inc"
.control
echo "CASE DONE"
.endc
.end
