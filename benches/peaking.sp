gulch-string: closed-loop peaking of the follower
* Project row closed_margin at inputs of 0.2, 0.8 and 1.4 V (the row's vin), and
* the hot crossing of the design review's R18, where the open-loop bench cannot
* read a margin. The whole DAC at the code nearest vin, loop closed as built. A
* small signal on both references moves the selected tap, and the follower's
* closed-loop answer is v(out)/v(tn) at its own input, whatever drives TN. Its
* damping, with OUT into 5 pF and 50 kOhm and into 5 pF alone, is read as the
* margin of a second-order loop with the same damping. A transient then kicks OUT
* with 20 fC (4 mV) and checks that the ringing dies away, since an AC answer alone
* cannot show an unstable loop.

.include "dac_harness.inc"
.include "static_code.inc"

.param vinput = {vin}
.param code = {max(0, min(255, floor((vinput - vrefl) / ((vrefh - vrefl) / 256) + 0.5)))}
.func bit(n, k) {floor(n / 2**k) - 2 * floor(n / 2**(k + 1))}

XCODE D0 D1 D2 D3 D4 D5 D6 D7 VDD 0 static_code b0={bit(code, 0)} b1={bit(code, 1)}
+ b2={bit(code, 2)} b3={bit(code, 3)} b4={bit(code, 4)} b5={bit(code, 5)} b6={bit(code, 6)}
+ b7={bit(code, 7)}
VTEST TESTDRV 0 0
RTEST TESTDRV TEST 1k
VPD PDDRV 0 0
RPD PDDRV PD 1k
VATEST ATEST 0 0
IKICK 0 OUT PULSE(0 2u 2u 1n 1n 10n 1)

* KLU, as in the sweep, for its speed; the AC answers read the same
.option klu

.control
save v(out) v(xdac.tn)
set input = xdac.tn
alter @vrefh[acmag] = 1
alter @vrefl[acmag] = 1
ac dec 40 10 1g
set loaded_plot = $curplot
alter rload resistance = 1e15
ac dec 40 10 1g
set unloaded_plot = $curplot
alter @vrefh[acmag] = 0
alter @vrefl[acmag] = 0
tran 1n 6u 0 5n
set kick_plot = $curplot
let kick_at = 2e-6
.endc
.include "peaking_measure.inc"
.end
