loop measure: a loop whose gain rises again at the sweep's top
* One pole (1 kHz, A0 80 dB, unity gain near 10 MHz), then an ideal source into
* 10 Ohm, 11.258 nH and 1 pF: a resonance at 1.5 GHz, above the sweep. The phase
* stays near -90 degrees and never reaches -180 below 1 GHz, where |T| is rising
* towards the resonance, so the attenuation there bounds nothing: the phase
* margin and gain are printed, the gain margin is not.
* expect: gain margin unbounded
* expect: pm_deg =
* reject: gm_db =
VINJ INN OUT DC 0 AC 1
G1 N1 0 INN 0 100u
R1 N1 0 1Meg
C1 N1 0 159.155p
E2 M 0 N1 0 100
RS M MS 10
LS MS OUT 11.258n
C2 OUT 0 1p
RLOAD OUT 0 50k
.include "../../benches/loop_measure.inc"
.control
echo "CASE DONE"
.endc
.end
