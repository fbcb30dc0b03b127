gulch-string: ATEST transfer over all 256 codes in test mode
* Row atest_inl: with TEST high the buffer is parked and the tree node goes to
* ATEST, which carries the tester's 100 MOhm and 20 pF. The counter holds each
* code 10 us, eight time constants of the path into 20 pF, and ATEST is read
* 20 ns before the next code; the figure is the endpoint INL of those readings.

.include "../spice/gulch_string.spice"
.include "../spice/gs_string.spice"
.include "../spice/gs_tree.spice"
.include "../spice/gs_bias.spice"
.include "../spice/gs_buffer.spice"
.include "../spice/gs_atest.spice"
.include "code_counter.inc"

VDD VDD 0 {vdd}
VREFH VREFH 0 {vrefh}
VREFL VREFL 0 {vrefl}
VBIASSUP BIASSUP 0 {vdd}
IBIAS BIASSUP IBIAS 5u

XCODE D0 D1 D2 D3 D4 D5 D6 D7 VDD 0 code_counter hold=10u
VTEST TESTDRV 0 {vdd}
RTEST TESTDRV TEST 1k

XDAC VREFH VREFL IBIAS D0 D1 D2 D3 D4 D5 D6 D7 TEST OUT ATEST VDD 0 gulch_string
CLOAD OUT 0 5p
RLOAD OUT 0 50k
* tester load
CTESTER ATEST 0 20p
RTESTER ATEST 0 100Meg

.control
save v(atest)
tran 50n 2.56m 0 500n
let hold_s = 10e-6
set probe = atest
.endc
.include "sample_codes.inc"
.control
let vatest = vout
.endc
.include "linearity.inc"
.end
