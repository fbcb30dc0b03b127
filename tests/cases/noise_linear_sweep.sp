noise measure: a sweep with no point at 1 kHz
* A linear sweep of 100 points from 10 Hz to 1 MHz steps 10.1 kHz and lands on
* neither 1 kHz nor 100 kHz, so no density is read there and no figure is printed.
* expect: noise: the sweep has no point at 1 kHz or 100 kHz
* reject: noise_1k_nv =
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
noise v(out) vdd lin 100 10 1meg
set total_plot = $curplot
setplot previous
set density_plot = $curplot
.endc
.include "../../benches/noise_measure.inc"
.control
echo "CASE DONE"
.endc
.end
