* Bench stimulus: the digital code as eight CMOS levels from the voltage on CODE
* (0 to 255), each through 1 kOhm of source impedance, as a tester's pin driver.
.subckt code_source CODE D0 D1 D2 D3 D4 D5 D6 D7 VDD VSS
BB0 B0 VSS V = v(VDD,VSS)*(floor((v(CODE)+0.5)/1)   - 2*floor((v(CODE)+0.5)/2))
BB1 B1 VSS V = v(VDD,VSS)*(floor((v(CODE)+0.5)/2)   - 2*floor((v(CODE)+0.5)/4))
BB2 B2 VSS V = v(VDD,VSS)*(floor((v(CODE)+0.5)/4)   - 2*floor((v(CODE)+0.5)/8))
BB3 B3 VSS V = v(VDD,VSS)*(floor((v(CODE)+0.5)/8)   - 2*floor((v(CODE)+0.5)/16))
BB4 B4 VSS V = v(VDD,VSS)*(floor((v(CODE)+0.5)/16)  - 2*floor((v(CODE)+0.5)/32))
BB5 B5 VSS V = v(VDD,VSS)*(floor((v(CODE)+0.5)/32)  - 2*floor((v(CODE)+0.5)/64))
BB6 B6 VSS V = v(VDD,VSS)*(floor((v(CODE)+0.5)/64)  - 2*floor((v(CODE)+0.5)/128))
BB7 B7 VSS V = v(VDD,VSS)*(floor((v(CODE)+0.5)/128) - 2*floor((v(CODE)+0.5)/256))
RB0 B0 D0 1k
RB1 B1 D1 1k
RB2 B2 D2 1k
RB3 B3 D3 1k
RB4 B4 D4 1k
RB5 B5 D5 1k
RB6 B6 D6 1k
RB7 B7 D7 1k
.ends code_source
