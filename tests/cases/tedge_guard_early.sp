tedge measure: guard N gate last off, series N gate first on, the exit edge the shorter
* The opposite orders of tedge_guard_late, at VDD = 1.98 V. Into test mode GRDB
* rises from 200 ns (90 % at 209 ns) and GRD falls from 203 ns (10 % at 212 ns), so
* the guard is off at 212 ns; SERB falls from 219 ns (220 ns) and SER rises from
* 217 ns (218 ns): gap_rise_ns = 6. Out of test mode SERB rises from 1200 ns
* (1209 ns), SER falls from 1202 ns (1211 ns), GRDB falls from 1212.5 ns (1213.5 ns)
* and GRD rises from 1214 ns (1215 ns): gap_fall_ns = 2.5, bbm_ns = 2.5.
VDD VDD 0 1.98
VGRD GRD 0 PWL(0 1.98 203n 1.98 213n 0 1214n 0 1224n 1.98)
VGRDB GRDB 0 PWL(0 0 200n 0 210n 1.98 1212.5n 1.98 1222.5n 0)
VSER SER 0 PWL(0 0 217n 0 227n 1.98 1202n 1.98 1212n 0)
VSERB SERB 0 PWL(0 1.98 219n 1.98 229n 0 1200n 0 1210n 1.98)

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
let want = 6
set name = gap_rise_ns
.endc
.include "check.inc"
.control
let want = 2.5
set name = gap_fall_ns
.endc
.include "check.inc"
.control
set name = bbm_ns
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
