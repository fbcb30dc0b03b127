* Bench stimulus: a binary counter on the eight D pins, code n held from n*hold
* to (n+1)*hold. Each bit is a pulse source with 1 ns edges behind 1 kOhm, as a
* tester's pin driver.
.subckt code_counter D0 D1 D2 D3 D4 D5 D6 D7 VDD VSS hold=1u edge=1n
VB0 B0 VSS PULSE(0 {vdd} {1*hold} {edge} {edge} {1*hold-edge} {2*hold})
VB1 B1 VSS PULSE(0 {vdd} {2*hold} {edge} {edge} {2*hold-edge} {4*hold})
VB2 B2 VSS PULSE(0 {vdd} {4*hold} {edge} {edge} {4*hold-edge} {8*hold})
VB3 B3 VSS PULSE(0 {vdd} {8*hold} {edge} {edge} {8*hold-edge} {16*hold})
VB4 B4 VSS PULSE(0 {vdd} {16*hold} {edge} {edge} {16*hold-edge} {32*hold})
VB5 B5 VSS PULSE(0 {vdd} {32*hold} {edge} {edge} {32*hold-edge} {64*hold})
VB6 B6 VSS PULSE(0 {vdd} {64*hold} {edge} {edge} {64*hold-edge} {128*hold})
VB7 B7 VSS PULSE(0 {vdd} {128*hold} {edge} {edge} {128*hold-edge} {256*hold})
RB0 B0 D0 1k
RB1 B1 D1 1k
RB2 B2 D2 1k
RB3 B3 D3 1k
RB4 B4 D4 1k
RB5 B5 D5 1k
RB6 B6 D6 1k
RB7 B7 D7 1k
.ends code_counter
