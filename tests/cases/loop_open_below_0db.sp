loop measure: a loop whose open run never reaches 0 dB
* The circuit of loop_load_gain with the output stage's own gm at 0.05 uS: with
* 50 kOhm the loop crosses 0 dB, open its gain is -6 dB at 10 Hz and never does.
* A margin read at the first run's crossing would look plausible, so no figure
* may be printed.
* expect: the gain never falls through 0 dB
* reject: pm_deg =
* reject: dcgain_db =
* reject: gm_db =
VINJ INN OUT DC 0 AC 1
G1 N1 0 INN 0 100u
R1 N1 0 1Meg
C1 N1 0 159.155p
G2 0 OUT N1 0 0.05u
ECOPY COPY 0 N1 0 1
VSENSE COPY LOADTOP 0
RLOAD LOADTOP 0 50k
F2 0 OUT VSENSE 35
R2 OUT 0 100k
C2 OUT 0 106.103f
.include "../../benches/loop_measure.inc"
.control
echo "CASE DONE"
.endc
.end
