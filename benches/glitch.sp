gulch-string: glitch impulse at the major carries
* Rows glitch_impulse and glitch_peak. The codes run 127, 128, 127, 128, 127,
* 128, 127, 63, 64, 63, 191, 192, 191, one every 2 us: the carries 127 to 128,
* 63 to 64 and 191 to 192 and back are read with the bits together, the step 127
* to 63 and 63 to 191 only set the next code up. The second and third pairs of
* carries 127 to 128 and back are the data-bit skew's: D7 switches {skew} ahead of
* D0..D6 (the tree passes through code 255 on the way up, 0 on the way down), then
* {skew} behind them (through 0 up, 255 down). Each step's band runs from OUT's
* settled value before the edge to its settled value at the end of the hold;
* impulse_nvs and peak_lsb are the largest area of OUT outside that band and its
* largest excursion over the six steps with the bits together, skew_impulse_nvs
* and skew_peak_lsb the same over the four skewed steps.

.include "dac_harness.inc"

.param hold = 2u
.param edge = 1n
* D7's lead and lag, swept by --at skew=...
.param skew = 0.5n
.param c0 = 127 c1 = 128 c2 = 127 c3 = 128 c4 = 127 c5 = 128 c6 = 127
.param c7 = 63 c8 = 64 c9 = 63 c10 = 191 c11 = 192 c12 = 191
.func bit(n, k) {floor(n / 2**k) - 2 * floor(n / 2**(k + 1))}

* CODE: bit k of each code in turn, 1 ns edges behind 1 kOhm; d7 = 1 moves the
* edges of steps 3 and 4 ahead by skew and those of steps 5 and 6 behind by skew
.subckt code_steps PIN VSS k=0 d7=0
VB B VSS PWL(0 {bit(c0, k) * vdd}
+ {1*hold} {bit(c0, k) * vdd} {1*hold + edge} {bit(c1, k) * vdd}
+ {2*hold} {bit(c1, k) * vdd} {2*hold + edge} {bit(c2, k) * vdd}
+ {3*hold - d7*skew} {bit(c2, k) * vdd} {3*hold - d7*skew + edge} {bit(c3, k) * vdd}
+ {4*hold - d7*skew} {bit(c3, k) * vdd} {4*hold - d7*skew + edge} {bit(c4, k) * vdd}
+ {5*hold + d7*skew} {bit(c4, k) * vdd} {5*hold + d7*skew + edge} {bit(c5, k) * vdd}
+ {6*hold + d7*skew} {bit(c5, k) * vdd} {6*hold + d7*skew + edge} {bit(c6, k) * vdd}
+ {7*hold} {bit(c6, k) * vdd} {7*hold + edge} {bit(c7, k) * vdd}
+ {8*hold} {bit(c7, k) * vdd} {8*hold + edge} {bit(c8, k) * vdd}
+ {9*hold} {bit(c8, k) * vdd} {9*hold + edge} {bit(c9, k) * vdd}
+ {10*hold} {bit(c9, k) * vdd} {10*hold + edge} {bit(c10, k) * vdd}
+ {11*hold} {bit(c10, k) * vdd} {11*hold + edge} {bit(c11, k) * vdd}
+ {12*hold} {bit(c11, k) * vdd} {12*hold + edge} {bit(c12, k) * vdd})
RB B PIN 1k
.ends code_steps
XB0 D0 0 code_steps k=0
XB1 D1 0 code_steps k=1
XB2 D2 0 code_steps k=2
XB3 D3 0 code_steps k=3
XB4 D4 0 code_steps k=4
XB5 D5 0 code_steps k=5
XB6 D6 0 code_steps k=6
XB7 D7 0 code_steps k=7 d7=1

* SKEW: its value as a node, for the measurement
VSKEW SKEW 0 {skew}

* MODE: TEST and PD low, ATEST held at 0 V as a tester does
VTEST TESTDRV 0 0
RTEST TESTDRV TEST 1k
VPD PDDRV 0 0
RPD PDDRV PD 1k
VATEST ATEST 0 0

* Gear integration, as in the settle bench: the trapezoidal rule rings by a
* fraction of an LSB round a settled level, which would add area outside a band
* one LSB wide. The 5 ns step limit resolves glitches of some 10 ns; the spike that the
* XORs leave at a carry is narrower, and its peak at ss_cold read 0.090 LSB at 5 ns against
* 0.130 at 2 ns and 0.143 at 1 ns (impulse 0.0039, 0.0039 and 0.0042 nV*s), at 40 % of
* the 2 ns run's time. KLU, as in the sweep, for its speed.
.option method=gear klu

.control
save v(out) v(vrefh) v(vrefl) v(skew)
tran 0.1n 26u 0 5n
let skew_s = v(skew)[0]
echo "glitch: D7 skewed by $&skew_s s"
* skewed: 0 bits together, 1 D7 ahead, 2 D7 behind
compose edges values 2e-6 4e-6 6e-6 8e-6 10e-6 12e-6 16e-6 18e-6 22e-6 24e-6
compose codes_from values 127 128 127 128 127 128 63 64 191 192
compose codes_to values 128 127 128 127 128 127 64 63 192 191
compose skewed values 0 0 1 1 2 2 0 0 0 0
* a skewed step is read from skew before its nominal edge, ahead of either pin
let edges = edges - abs(skew_s) * (skewed gt 0)
let hold_s = 2e-6
let lsb = (v(vrefh)[0] - v(vrefl)[0]) / 256
set probe = out
.endc
.include "glitch_measure.inc"
.end
