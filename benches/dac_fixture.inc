* Whole-DAC fixture: VDD and the references from their own sources, the 5 uA
* bias current from its own supply, the DAC, and OUT into the specification's
* 5 pF and 50 kOhm.

* SUPPLIES AND REFERENCES
VDD VDD 0 {vdd}
VREFH VREFH 0 {vrefh}
VREFL VREFL 0 {vrefl}
VBIASSUP BIASSUP 0 {vdd}
IBIAS BIASSUP IBIAS 5u

* DAC AND LOAD
XDAC VREFH VREFL IBIAS D0 D1 D2 D3 D4 D5 D6 D7 TEST PD OUT ATEST VDD 0 gulch_string
CLOAD OUT 0 5p
RLOAD OUT 0 50k
