gulch-string: output offset at code 128
* Row offset: OUT at code 128 against the ideal VREFL + 128 LSB, untrimmed, in the
* mismatch run. The code is held static; OUT is read after 20 us of transient
* from the operating point, so a start-up that a failed operating point left
* half-done has settled. The magnitude is printed: the limit is on |offset|.

.include "dac_harness.inc"
.include "static_code.inc"

XCODE D0 D1 D2 D3 D4 D5 D6 D7 VDD 0 static_code b7=1
VTEST TESTDRV 0 0
RTEST TESTDRV TEST 1k
VPD PDDRV 0 0
RPD PDDRV PD 1k
VATEST ATEST 0 0

* KLU, as in the sweep, for its speed
.option klu

.control
save v(out) v(vrefh) v(vrefl)
tran 10n 20u 0 200n
let avg_from = 18e-6
let avg_to = 20e-6
.endc
.include "offset_measure.inc"
.end
