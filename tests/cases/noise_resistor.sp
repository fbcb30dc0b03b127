noise measure: one resistor into a capacitor
* 10 kOhm from a 0.8 V source into 1.5915 nF, corner 10 kHz, at 27 C: 12.875
* nV/sqrt(Hz) flat, 12.811 at 1 kHz and 1.2811 at 100 kHz. From 10 Hz to 1 MHz the
* total is sqrt(4kTR fc (atan(100) - atan(0.001))) = 1.6080 uV rms.
VDD VDD 0 DC 1.8 AC 1
VREFH VREFH 0 1.4
VREFL VREFL 0 0.2
RSUPPLY VDD 0 1k
VLEVEL LEVEL 0 0.8
RNOISY LEVEL OUT 10k
COUT OUT 0 1.5915n

.control
op
set op_plot = $curplot
set code = 128
noise v(out) vdd dec 20 10 1meg
set total_plot = $curplot
setplot previous
set density_plot = $curplot
.endc
.include "../../benches/noise_measure.inc"
.control
let tol = 0.02
let want = 12.811
set name = noise_1k_nv
.endc
.include "check.inc"
.control
let tol = 0.005
let want = 1.2811
set name = noise_100k_nv
.endc
.include "check.inc"
.control
let tol = 0.02
let want = 1.608
set name = noise_uvrms
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
