tedge measure: guard P gate last off, series P gate first on, the entry edge the shorter
* Linear 10 ns edges at VDD = 1.62 V. Into test mode GRD falls from 200 ns (10 %
* at 209 ns) and GRDB rises from 202 ns (90 % at 211 ns), so the guard is off at
* 211 ns; SER rises from 215 ns (216 ns) and SERB falls from 214 ns (215 ns), so the
* series gates start on at 215 ns: gap_rise_ns = 4. Out of test mode SER falls from
* 1200 ns (1209 ns), SERB rises from 1201 ns (1210 ns), GRD rises from 1216 ns
* (1217 ns) and GRDB falls from 1217 ns (1218 ns): gap_fall_ns = 7, bbm_ns = 4.
VDD VDD 0 1.62
VGRD GRD 0 PWL(0 1.62 200n 1.62 210n 0 1216n 0 1226n 1.62)
VGRDB GRDB 0 PWL(0 0 202n 0 212n 1.62 1217n 1.62 1227n 0)
VSER SER 0 PWL(0 0 215n 0 225n 1.62 1200n 1.62 1210n 0)
VSERB SERB 0 PWL(0 1.62 214n 1.62 224n 0 1201n 0 1211n 1.62)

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
let tol = 0.01
let want = 4
set name = gap_rise_ns
.endc
.include "check.inc"
.control
let want = 7
set name = gap_fall_ns
.endc
.include "check.inc"
.control
let want = 4
set name = bbm_ns
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
