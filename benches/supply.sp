gulch-string: VDD current at code 255
* Row idd: the current drawn from VDD at code 255 with OUT at 1.4 V into 50 kOhm
* and 5 pF. The 5 uA reference current comes from its own supply and the string
* from its own reference sources, so neither is counted. The current is averaged
* over the last 5 us of a 25 us transient, not taken from an operating point.

.include "dac_harness.inc"
.include "static_code.inc"

XCODE D0 D1 D2 D3 D4 D5 D6 D7 VDD 0 static_code b0=1 b1=1 b2=1 b3=1 b4=1 b5=1 b6=1 b7=1
VTEST TESTDRV 0 0
RTEST TESTDRV TEST 1k
VPD PDDRV 0 0
RPD PDDRV PD 1k
VATEST ATEST 0 0

.control
save v(out) i(vdd)
tran 10n 25u 0 200n
let avg_from = 20e-6
let avg_to = 25e-6
.endc
.include "supply_measure.inc"
.end
