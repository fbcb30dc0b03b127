* Bench stimulus: one static code on the eight D pins, bit k from the parameter
* bk (0 or 1), each through 1 kOhm as a tester's pin driver holds it.
.subckt static_code D0 D1 D2 D3 D4 D5 D6 D7 VDD VSS b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0
VB0 B0 VSS {b0*vdd}
VB1 B1 VSS {b1*vdd}
VB2 B2 VSS {b2*vdd}
VB3 B3 VSS {b3*vdd}
VB4 B4 VSS {b4*vdd}
VB5 B5 VSS {b5*vdd}
VB6 B6 VSS {b6*vdd}
VB7 B7 VSS {b7*vdd}
RB0 B0 D0 1k
RB1 B1 D1 1k
RB2 B2 D2 1k
RB3 B3 D3 1k
RB4 B4 D4 1k
RB5 B5 D5 1k
RB6 B6 D6 1k
RB7 B7 D7 1k
.ends static_code
