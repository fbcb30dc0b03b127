loop measure: a two-pole loop with its feedback sign turned
* The circuit of loop_output_pole with the output transconductor turned round, so
* T is -A0 / ((1 + s/p1)(1 + s/p2)): positive feedback at 10 Hz, a latch rather
* than a follower. Its phase there is 180 degrees, and no margin may be printed.
* expect: feedback is positive at 10 Hz
* reject: pm_deg =
* reject: dcgain_db =
* reject: gm_db =
VINJ INN OUT DC 0 AC 1
G1 N1 0 INN 0 100u
R1 N1 0 1Meg
C1 N1 0 159.155p
G2 OUT 0 N1 0 1m
R2 OUT 0 100k
C2 OUT 0 159.155f
RLOAD OUT 0 50k
.include "../../benches/loop_measure.inc"
.control
echo "CASE DONE"
.endc
.end
