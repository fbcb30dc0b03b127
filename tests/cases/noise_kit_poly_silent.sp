noise bench premise: the kit's poly resistor makes no noise in ngspice
* The noise bench puts the string's thermal noise back by a stand-in because the
* kit's res_high_po is a behavioural resistor, silent in .noise. One 5.73 um unit
* of about 300 Ohm, fed from 1 GOhm, would show sqrt(4kTR) = 2.2 nV/sqrt(Hz); the 1
* GOhm feed alone gives 1.2e-3 nV/sqrt(Hz) across it. Should the kit's resistor
* ever make noise, this case fails and the stand-in would count the string twice.
.lib "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice" tt
VIN IN 0 DC 0.8 AC 1
RFEED IN TAP 1e9
XR TAP 0 0 sky130_fd_pr__res_high_po_5p73 l=4

.control
noise v(tap) vin dec 1 1k 10k
setplot previous
let got_nv = onoise_spectrum[0] * 1e9
let tol = 0.001
let want = 0.0012
set name = got_nv
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
