loop measure: a three-pole loop whose 50 kOhm load is the worse gain margin
* The circuit of loop_load_gain with a third pole ahead of the output stage: N1's
* voltage is copied through 1 kOhm into 10.6103 pF (15 MHz), so the phase falls
* through -180 degrees at 15.001 MHz (p2 = p3 = 15 MHz, p1 = 1 kHz). With 50 kOhm
* the output stage's gm is 1 mS, A0 80 dB: gain margin 9.544 dB, phase margin
* 34.758 deg. Open it is 0.3 mS, A0 69.542 dB: 20.001 dB and 68.191 deg. The gain
* margin comes from the first run.
* expect: gain margin 9.54
VINJ INN OUT DC 0 AC 1
G1 N1 0 INN 0 100u
R1 N1 0 1Meg
C1 N1 0 159.155p
E3 N1B 0 N1 0 1
R3 N1B N2 1k
C3 N2 0 10.6103p
G2 0 OUT N2 0 0.3m
ECOPY COPY 0 N2 0 1
VSENSE COPY LOADTOP 0
RLOAD LOADTOP 0 50k
F2 0 OUT VSENSE 35
R2 OUT 0 100k
C2 OUT 0 106.103f
.include "../../benches/loop_measure.inc"
.control
let tol = 0.05
let want = 9.544
set name = gm_db
.endc
.include "check.inc"
.control
let tol = 0.2
let want = 34.758
set name = pm_deg
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
