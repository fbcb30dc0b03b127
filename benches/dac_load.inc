* The DAC on its pins and OUT into the specification's 5 pF and 50 kOhm. The
* fixture adds the supplies, references and bias current; the start-up bench
* ramps its own.
XDAC VREFH VREFL IBIAS D0 D1 D2 D3 D4 D5 D6 D7 TEST PD OUT ATEST VDD 0 gulch_string
CLOAD OUT 0 5p
RLOAD OUT 0 50k
