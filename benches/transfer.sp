gulch-string: follower transfer, buffer and bias alone
* Project rows transfer_gain and transfer_vos. The follower is closed OUT to INN
* as in the top level; VIN steps the input over the string's range with the
* specification's 5 pF and 50 kOhm load. The error is e = vin/(1+A) + Vos(vin), so
* 1/(de/dvin) is the incremental gain that the code steps see: the loop gain and the
* change of the offset with input together. The loop gain alone is the loop bench's
* dcgain_db.

.include "../spice/gs_bias.spice"
.include "../spice/gs_buffer.spice"

VDD VDD 0 {vdd}
VBIASSUP BIASSUP 0 {vdd}
IBIAS BIASSUP IBIAS 5u
VTEST TEST 0 0
VPD PD 0 0
VIN IN 0 0.8

XBIAS IBIAS VBN VBP VCN VCP VSW PARK TEST PD VDD 0 gs_bias
XBUF IN OUT OUT VBN VBP VCN VCP VSW PARK VDD 0 gs_buffer
CLOAD OUT 0 5p
RLOAD OUT 0 50k

.control
save v(out) v(in)
dc VIN 0.2 1.4 0.01
.endc
.include "transfer_measure.inc"
.end
