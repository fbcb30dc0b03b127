gulch-string: settling over full-scale, half-scale and major-carry steps
* Row settling reads the step from code 0 to 255 and back (settle_ns); the
* project's row reads the slowest of every step (worst_ns). The codes run
* 0, 255, 0, 127, 128, 127, one step every 2.5 us from 2 us, so the half-scale
* step and the major carry both ways end near mid-scale, where the string's
* source resistance adds to the tree's path. Each step is timed from the pins'
* edge until OUT last leaves a band of 0.5 LSB around the value it settles at.
* vsw_kick_mv is the largest excursion of the handover gate VSW from its settled
* value after a step.

.include "dac_harness.inc"

* CODE: D0 to D6 share one waveform, D7 its own, 1 ns edges behind 1 kOhm
VLOW BLOW 0 PWL(0 0 2u 0 2.001u {vdd} 4.5u {vdd} 4.501u 0 7u 0 7.001u {vdd}
+ 9.5u {vdd} 9.501u 0 12u 0 12.001u {vdd})
VMSB BMSB 0 PWL(0 0 2u 0 2.001u {vdd} 4.5u {vdd} 4.501u 0 9.5u 0 9.501u {vdd}
+ 12u {vdd} 12.001u 0)
RB0 BLOW D0 1k
RB1 BLOW D1 1k
RB2 BLOW D2 1k
RB3 BLOW D3 1k
RB4 BLOW D4 1k
RB5 BLOW D5 1k
RB6 BLOW D6 1k
RB7 BMSB D7 1k

* MODE: TEST low, ATEST held at 0 V as a tester does
VTEST TESTDRV 0 0
RTEST TESTDRV TEST 1k
VPD PDDRV 0 0
RPD PDDRV PD 1k
VATEST ATEST 0 0

* Gear integration, as in the other code benches: the trapezoidal rule rings by a
* fraction of an LSB round a settled level. KLU, as in the sweep, for its speed.
.option method=gear klu

.control
save v(out) v(vrefh) v(vrefl) v(xdac.vsw)
tran 1n 14.5u 0 10n
compose edges values 2e-6 4.5e-6 7e-6 9.5e-6 12e-6
compose codes values 0 255 0 127 128 127
let hold_s = 2.5e-6
let lsb = (v(vrefh)[0] - v(vrefl)[0]) / 256
set probe = out
set gate = xdac.vsw
.endc
.include "settle_measure.inc"
.end
