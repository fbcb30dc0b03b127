loop measure: a two-pole loop whose open load is the worse margin
* T = A0 / ((1 + s/p1)(1 + s/p2)) from ideal transconductors: gm1 = 100 uS into
* 1 MOhm and 159.155 pF (p1 at 1 kHz), then 1 mS into 100 kOhm, RLOAD and 159.155 fF.
* With RLOAD at 50 kOhm A0 is 70.458 dB and p2 30 MHz: UGF 3.313 MHz, 83.715 deg.
* Open, A0 is 80 dB and p2 10 MHz: UGF 7.862 MHz, 51.835 deg. The margin comes
* from the second run and the gain from the first.
VINJ INN OUT DC 0 AC 1
G1 N1 0 INN 0 100u
R1 N1 0 1Meg
C1 N1 0 159.155p
G2 0 OUT N1 0 1m
R2 OUT 0 100k
C2 OUT 0 159.155f
RLOAD OUT 0 50k
.include "../../benches/loop_measure.inc"
.control
let tol = 0.2
let want = 51.835
set name = pm_deg
.endc
.include "check.inc"
.control
let tol = 0.01
let want = 70.457
set name = dcgain_db
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
