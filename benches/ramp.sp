gulch-string: code ramp at 1 us a code
* Row ramp, the specification's transient linearity check: the counter holds each
* code 1 us, the settling limit, and OUT is read 20 ns before the next code, so a
* code that has not settled shows as DNL. Only OUT is saved. Time points: the
* step is capped at 50 ns (20 points a code); the run's own time is in its log.
* OUT drives the specification's 5 pF and 50 kOhm; the bias current
* comes from its own supply, the references from their own sources.

.include "../spice/gulch_string.spice"
.include "../spice/gs_string.spice"
.include "../spice/gs_tree.spice"
.include "../spice/gs_bias.spice"
.include "../spice/gs_buffer.spice"
.include "../spice/gs_atest.spice"
.include "code_counter.inc"

* SUPPLIES AND REFERENCES
VDD VDD 0 {vdd}
VREFH VREFH 0 {vrefh}
VREFL VREFL 0 {vrefl}
VBIASSUP BIASSUP 0 {vdd}
IBIAS BIASSUP IBIAS 5u

* CODE AND MODE: TEST low through 1 kOhm, ATEST held at 0 V as a tester does
XCODE D0 D1 D2 D3 D4 D5 D6 D7 VDD 0 code_counter hold=1u
VTEST TESTDRV 0 0
RTEST TESTDRV TEST 1k
VPD PDDRV 0 0
RPD PDDRV PD 1k
VATEST ATEST 0 0

* DAC AND LOAD
XDAC VREFH VREFL IBIAS D0 D1 D2 D3 D4 D5 D6 D7 TEST PD OUT ATEST VDD 0 gulch_string
CLOAD OUT 0 5p
RLOAD OUT 0 50k

* Gear integration, KLU and a loose truncation test, as in the sweep: with the
* trapezoidal rule the reading moved from 0.021 LSB at a 50 ns step to 0.155 LSB at
* 100 ns, numerical error in the settled end of each code.
.option method=gear trtol=200 klu

.control
save v(out)
tran 10n 256u 0 50n
let hold_s = 1e-6
set probe = out
.endc
.include "sample_codes.inc"
.include "linearity.inc"
.end
