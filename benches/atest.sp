gulch-string: ATEST transfer over all 256 codes in test mode
* Row atest_inl: with TEST high the buffer is parked and the tree node goes to
* ATEST, which carries the tester's 100 MOhm and 20 pF. The counter holds each
* code 10 us, some five time constants of the path into 20 pF at ss_hot, and
* ATEST is read 20 ns before the next code; the figure is the endpoint INL of
* those readings.

.include "dac_harness.inc"
.include "code_counter.inc"

XCODE D0 D1 D2 D3 D4 D5 D6 D7 VDD 0 code_counter hold=10u
VTEST TESTDRV 0 {vdd}
RTEST TESTDRV TEST 1k
VPD PDDRV 0 0
RPD PDDRV PD 1k

* tester load
CTESTER ATEST 0 20p
RTESTER ATEST 0 100Meg

* Gear integration and KLU, as in the sweep: only the settled end of each hold
* is read.
.option method=gear trtol=200 klu

.control
save v(atest)
tran 50n 2.56m 0 2u
let hold_s = 10e-6
set probe = atest
.endc
.include "sample_codes.inc"
.include "linearity.inc"
.end
