tedge measure: a series P gate that never moves
* SERB stays at VDD, as when its driver is missing, so no series gate time can be
* read on either edge and no figure may be printed.
* expect: tedge: a gate does not cross on the edge into test mode
* expect: tedge: a gate does not cross on the edge out of test mode
* reject: bbm_ns =
* reject: gap_rise_ns =
* reject: gap_fall_ns =
VDD VDD 0 1.62
VGRD GRD 0 PWL(0 1.62 200n 1.62 210n 0 1216n 0 1226n 1.62)
VGRDB GRDB 0 PWL(0 0 202n 0 212n 1.62 1217n 1.62 1227n 0)
VSER SER 0 PWL(0 0 215n 0 225n 1.62 1200n 1.62 1210n 0)
VSERB SERB 0 1.62

.control
tran 0.1n 1.5u 0 0.1n
set guard = grd
set guardb = grdb
set series = ser
set seriesb = serb
let rise_from = 150e-9
let fall_from = 1.15e-6
.endc
.include "../../benches/tedge_measure.inc"
.control
echo "CASE DONE"
.endc
.end
