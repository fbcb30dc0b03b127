gulch-string: output offset at code 128
* Row offset: OUT at code 128 against the ideal 0.8 V, untrimmed, in the
* mismatch run. The code is held static; OUT is read after 20 us of transient
* from the operating point, so a start-up that a failed operating point left
* half-done has settled. The magnitude is printed: the limit is on |offset|.

.include "dac_harness.inc"
.include "static_code.inc"

XCODE D0 D1 D2 D3 D4 D5 D6 D7 VDD 0 static_code b7=1
VTEST TESTDRV 0 0
RTEST TESTDRV TEST 1k
VATEST ATEST 0 0

.control
save v(out)
tran 10n 20u 0 200n
meas tran vout128 avg v(out) from=18u to=20u
let offset_mv = abs(vout128 - 0.8) * 1000
let signed_offset_mv = (vout128 - 0.8) * 1000
print offset_mv signed_offset_mv
.endc
.end
