gulch-string: buffered transfer over all 256 codes
* Rows dnl, dnl_mismatch, inl and monotonic. One .dc over the code source's
* input steps the eight pins; OUT drives the specification's 5 pF and 50 kOhm.

.include "../spice/gulch_string.spice"
.include "../spice/gs_string.spice"
.include "../spice/gs_tree.spice"
.include "../spice/gs_bias.spice"
.include "../spice/gs_buffer.spice"
.include "../spice/gs_atest.spice"
.include "code_source.inc"

* SUPPLIES AND REFERENCES
VDD VDD 0 {vdd}
VREFH VREFH 0 {vrefh}
VREFL VREFL 0 {vrefl}
VBIASSUP BIASSUP 0 {vdd}
IBIAS BIASSUP IBIAS 5u

* CODE AND MODE
VCODE CODE 0 0
XCODE CODE D0 D1 D2 D3 D4 D5 D6 D7 VDD 0 code_source
VTEST TEST 0 0
VATEST ATEST 0 0

* DAC AND LOAD
XDAC VREFH VREFL IBIAS D0 D1 D2 D3 D4 D5 D6 D7 TEST OUT ATEST VDD 0 gulch_string
CLOAD OUT 0 5p
RLOAD OUT 0 50k

.control
save v(out)
dc VCODE 0 255 1
let vout = v(out)
.endc
.include "linearity.inc"
.end
