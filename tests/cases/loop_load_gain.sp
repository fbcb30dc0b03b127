loop measure: a two-pole loop whose 50 kOhm load is the worse margin
* RLOAD carries a copy of N1's voltage, and a current-controlled source adds 35
* times its current to the output stage, so the stage's gm is 0.3 mS + 35/RLOAD.
* With 50 kOhm that is 1 mS into 100 kOhm and 106.103 fF: A0 80 dB, p1 1 kHz, p2
* 15 MHz, UGF 8.660 MHz and 60.007 deg. Open, it is 0.3 mS: A0 69.542 dB,
* UGF 2.944 MHz and 78.916 deg. The margin comes from the first run and the gain
* from the second.
VINJ INN OUT DC 0 AC 1
G1 N1 0 INN 0 100u
R1 N1 0 1Meg
C1 N1 0 159.155p
G2 0 OUT N1 0 0.3m
ECOPY COPY 0 N1 0 1
VSENSE COPY LOADTOP 0
RLOAD LOADTOP 0 50k
F2 0 OUT VSENSE 35
R2 OUT 0 100k
C2 OUT 0 106.103f
.include "../../benches/loop_measure.inc"
.control
let tol = 0.2
let want = 60.007
set name = pm_deg
.endc
.include "check.inc"
.control
let tol = 0.01
let want = 69.542
set name = dcgain_db
.endc
.include "check.inc"
.control
let tol = 0.05
let want = 76.479
set name = gm_db
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
