gulch-string: VDD current at code 255, and in test mode at codes 255 and 0
* Row idd: the current drawn from VDD at code 255 with OUT at 1.4 V into 50 kOhm
* and 5 pF. The 5 uA reference current comes from its own supply and the string
* from its own reference sources, so neither is counted. The current is averaged
* over the last 5 us of 25 us in normal mode, not taken from an operating point.
* Row test_idd: TEST then rises at 25 us, PD low, and the tester lets go of ATEST
* and reads it into 100 MOhm and 20 pF; code 255 is held to 35 us and code 0 to
* 45 us, and the current is averaged over the last 5 us of each hold.

.include "dac_harness.inc"

* CODE: 255 to 35 us, then 0, each pin through 1 kOhm
VCODE CODEDRV 0 PWL(0 {vdd} 35u {vdd} 35.001u 0)
RB0 CODEDRV D0 1k
RB1 CODEDRV D1 1k
RB2 CODEDRV D2 1k
RB3 CODEDRV D3 1k
RB4 CODEDRV D4 1k
RB5 CODEDRV D5 1k
RB6 CODEDRV D6 1k
RB7 CODEDRV D7 1k

* MODE: TEST high from 25 us, PD low
VTEST TESTDRV 0 PWL(0 0 25u 0 25.001u {vdd})
RTEST TESTDRV TEST 1k
VPD PDDRV 0 0
RPD PDDRV PD 1k

* ATEST: held at 0 V through 1 mOhm in normal mode, then released to the meter
VHOLD HOLD 0 PWL(0 1 25u 1 25.001u 0)
BHOLD ATEST 0 I = v(atest) * v(hold) * 1000
CTESTER ATEST 0 20p
RTESTER ATEST 0 100Meg

* KLU solver
.option klu

.control
save v(out) i(vdd)
tran 10n 45u 0 200n
let avg_from = 20e-6
let avg_to = 25e-6
compose test_from values 30e-6 40e-6
compose test_to values 35e-6 45e-6
compose test_codes values 255 0
.endc
.include "supply_measure.inc"
.include "supply_test_measure.inc"
.end
