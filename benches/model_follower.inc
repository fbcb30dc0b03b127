* The follower alone, as the DAC closes it: the circuit of the model bench's
* follower deck. The bias takes the bench's 5 uA, OUT is wired to INN and drives
* the specification's 5 pF and 50 kOhm. The input comes from the bench's source
* VIN through 10 kOhm, about the tree's path from a tap near either end of the
* string; the deck sets VIN's levels and steps.

* SUPPLIES AND BIAS
VDD VDD 0 {vdd}
VBIASSUP BIASSUP 0 {vdd}
IBIAS BIASSUP IBIAS 5u
VTEST TEST 0 0
VPD PD 0 0

* FOLLOWER AND LOAD
RSOURCE IN INP 10k
CWINP INP 0 20f
XBIAS IBIAS VBN VBP VCN VCP VSW PARK TEST PD VDD 0 gs_bias
XBUF INP OUT OUT VBN VBP VCN VCP VSW PARK VDD 0 gs_buffer
CWOUT OUT 0 30f
CLOAD OUT 0 5p
RLOAD OUT 0 50k
