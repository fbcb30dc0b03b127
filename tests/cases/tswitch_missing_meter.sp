tswitch measure: the ATEST-at-VDD copy without its meter
* VAMH is left out and TNH is fed straight from TNS, so the record has no i(vamh)
* and the worse of the two leakages can't be read. No figure may be printed.
* expect: tswitch: v(tns), v(att), i(vforce), i(vaml) or i(vamh) not read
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
BLEAKH 0 TNS I = 20p + 10p * v(TNS)

.control
dc VTN 0.2 1.4 0.01
.endc
.include "../../benches/tswitch_measure.inc"
.control
echo "CASE DONE"
.endc
.end
