noise measure: an output that makes no noise
* OUT is a behavioural source, as the kit's poly resistors are: no density, so no
* figure.
* expect: noise: zero density
* reject: noise_uvrms =
VDD VDD 0 DC 1.8 AC 1
VREFH VREFH 0 1.4
VREFL VREFL 0 0.2
RSUPPLY VDD 0 1k
BOUT OUT 0 V = 0.8 + 0 * v(vdd)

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
echo "CASE DONE"
.endc
.end
