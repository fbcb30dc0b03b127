gulch-string: output noise at code 128
* Datasheet figures and project stretch row noise. Output noise density at 1 kHz
* and 100 kHz and the noise integrated from 10 Hz to 1 MHz, at code 128 from the DC
* operating point, with 5 pF and 50 kOhm on OUT. ngspice's .noise runs without KLU.
* The kit's poly resistors are behavioural and make no noise in ngspice, so the
* string's own thermal noise is put back by a stand-in: RNOISE, tied from tap 128
* to a copy of that tap's voltage, carries no signal current and adds only its
* noise current, 4kT/R. With R set to the string's source resistance at tap 128,
* R_u * 128 * 128 / 256 from the measured reference current, the tap's noise
* voltage is that of the string. The poly resistors of the follower (nulling
* resistor) and of the bias (VSW divider) stay noiseless: the estimate omits them.

.include "dac_harness.inc"
.include "static_code.inc"

XCODE D0 D1 D2 D3 D4 D5 D6 D7 VDD 0 static_code b7=1
VTEST TESTDRV 0 0
RTEST TESTDRV TEST 1k
VPD PDDRV 0 0
RPD PDDRV PD 1k
VATEST ATEST 0 0

* STRING NOISE STAND-IN
ECOPY TAPCOPY 0 xdac.t128 0 1
RNOISE xdac.t128 TAPCOPY 1k

.control
op
set op_plot = $curplot
set code = 128
let rstring = (@vrefh[dc] - @vrefl[dc]) / abs(i(vrefh))
let rtap = rstring / 256 * 128 * 128 / 256
alter rnoise = rtap
echo "noise: string $&rstring ohm, stand-in $&rtap ohm at tap 128"

alter @vdd[acmag] = 1
noise v(out) vdd dec 20 10 1meg
set total_plot = $curplot
setplot previous
set density_plot = $curplot
.endc
.include "noise_measure.inc"
.end
