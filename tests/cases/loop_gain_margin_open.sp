loop measure: a three-pole loop whose open load is the worse gain margin
* The circuit of loop_gain_margin with the load's current taken from the output
* stage instead of added: 0.3 mS - 10/RLOAD. With 50 kOhm gm is 0.1 mS, A0 60 dB:
* gain margin 29.544 dB. Open it is 0.3 mS, A0 69.542 dB: 20.001 dB at 15.001 MHz,
* phase margin 68.191 deg. Both margins come from the second run.
* expect: gain margin 29.54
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
F2 0 OUT VSENSE -10
R2 OUT 0 100k
C2 OUT 0 106.103f
.include "../../benches/loop_measure.inc"
.control
let tol = 0.05
let want = 20.001
set name = gm_db
.endc
.include "check.inc"
.control
let tol = 0.2
let want = 68.191
set name = pm_deg
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
