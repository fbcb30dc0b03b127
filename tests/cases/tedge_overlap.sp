tedge measure: series gates on before the guard is off
* Into test mode the series gates start on at 209 ns (SER from 208 ns) while the
* guard is off only at 212 ns (GRD from 203 ns), so the gates overlap and
* gap_rise_ns = -3; out of test mode the gap is 5 ns. bbm_ns must come out at -3,
* which fails the row's 1 ns.
VDD VDD 0 1.8
VGRD GRD 0 PWL(0 1.8 203n 1.8 213n 0 1213n 0 1223n 1.8)
VGRDB GRDB 0 PWL(0 0 200n 0 210n 1.8 1213n 1.8 1223n 0)
VSER SER 0 PWL(0 0 208n 0 218n 1.8 1200n 1.8 1210n 0)
VSERB SERB 0 PWL(0 1.8 209n 1.8 219n 0 1200n 0 1210n 1.8)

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
let want = -3
set name = gap_rise_ns
.endc
.include "check.inc"
.control
let want = 5
set name = gap_fall_ns
.endc
.include "check.inc"
.control
let want = -3
set name = bbm_ns
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
