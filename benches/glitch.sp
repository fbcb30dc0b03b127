gulch-string: glitch impulse at the major carries
* Rows glitch_impulse and glitch_peak. The codes run 127, 128, 127, 63, 64, 63,
* 191, 192, 191, one every 2 us: the carries 127 to 128, 63 to 64 and 191 to 192
* and back are read, the steps 127 to 63 and 63 to 191 only set the next code up.
* Each step's band runs from OUT's settled value before the edge to its settled
* value at the end of the hold; impulse_nvs is the largest area of OUT outside
* that band, peak_lsb its largest excursion, worst over the six steps.

.include "dac_harness.inc"

.param hold = 2u
.param edge = 1n
.param c0 = 127 c1 = 128 c2 = 127 c3 = 63 c4 = 64 c5 = 63 c6 = 191 c7 = 192 c8 = 191
.func bit(n, k) {floor(n / 2**k) - 2 * floor(n / 2**(k + 1))}

* CODE: bit k of each code in turn, 1 ns edges behind 1 kOhm
.subckt code_steps PIN VSS k=0
VB B VSS PWL(0 {bit(c0, k) * vdd}
+ {1*hold} {bit(c0, k) * vdd} {1*hold + edge} {bit(c1, k) * vdd}
+ {2*hold} {bit(c1, k) * vdd} {2*hold + edge} {bit(c2, k) * vdd}
+ {3*hold} {bit(c2, k) * vdd} {3*hold + edge} {bit(c3, k) * vdd}
+ {4*hold} {bit(c3, k) * vdd} {4*hold + edge} {bit(c4, k) * vdd}
+ {5*hold} {bit(c4, k) * vdd} {5*hold + edge} {bit(c5, k) * vdd}
+ {6*hold} {bit(c5, k) * vdd} {6*hold + edge} {bit(c6, k) * vdd}
+ {7*hold} {bit(c6, k) * vdd} {7*hold + edge} {bit(c7, k) * vdd}
+ {8*hold} {bit(c7, k) * vdd} {8*hold + edge} {bit(c8, k) * vdd})
RB B PIN 1k
.ends code_steps
XB0 D0 0 code_steps k=0
XB1 D1 0 code_steps k=1
XB2 D2 0 code_steps k=2
XB3 D3 0 code_steps k=3
XB4 D4 0 code_steps k=4
XB5 D5 0 code_steps k=5
XB6 D6 0 code_steps k=6
XB7 D7 0 code_steps k=7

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
* the 2 ns run's time.
.option method=gear

.control
save v(out) v(vrefh) v(vrefl)
tran 0.1n 18u 0 5n
compose edges values 2e-6 4e-6 8e-6 10e-6 14e-6 16e-6
compose codes_from values 127 128 63 64 191 192
compose codes_to values 128 127 64 63 192 191
let hold_s = 2e-6
let lsb = (v(vrefh)[0] - v(vrefl)[0]) / 256
set probe = out
.endc
.include "glitch_measure.inc"
.end
