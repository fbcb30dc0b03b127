gulch-string: tree path resistance through the drawn string, the pair of string and tree
* Row pair_ron: the string feeds the tree as in the DAC, its taps joined to the leaves
* in the pair's own layout (architecture, Step 6), and a transfer-function analysis
* at each of 16 codes reads the path from the selected tap's landing to TN. The codes
* are the tree bench's: both ends, mid-rail and the major carry, the path's hump and
* the top taps. One operating point a code.
.include "../spice/gs_pair.spice"
.include "../spice/gs_string.spice"
.include "../spice/gs_tree.spice"
.include "code_bits.inc"

VDD VDD 0 {vdd}
VREFH VREFH 0 {vrefh}
VREFL VREFL 0 {vrefl}
VPD PD 0 0
* At ff_cold the direct Newton solve fails on the tree; gmin steps of 3, as in the
* tree bench. (KLU failed the operating point on the schematic: not used.)
.option gminfactor=3

* CODE PINS
VCODE CODE 0 0
XCODE CODE D0 D1 D2 D3 D4 D5 D6 D7 0 code_bits

XDUT VREFH VREFL PD D0 D1 D2 D3 D4 D5 D6 D7 TN VDD 0 gs_pair
* TN feeds only the follower's gate in the DAC: no DC load. The test current enters here.
ITN 0 TN 0

.control
compose codes values 0 127 128 136 143 147 151 155 165 175 199 238 247 251 254 255
.endc
.include "pair_measure.inc"
.end
