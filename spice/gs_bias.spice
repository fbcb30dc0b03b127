* Bias for gs_buffer from the 5 uA on IBIAS; VSW replicates the P pair's upper edge.
.subckt gs_bias IBIAS VBN VBP VCN VCP VSW TEST VDD VSS

* PARK CONTROL
XMTI1 TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTI2 TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT DIODE
* 1 uA/sq, moderate inversion; unit of every NMOS mirror below
XMNB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VBN gate, cut and grounded when parked
XMNS VBN TESTB IBIAS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS VBN TEST IBIAS VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNVK VBN TEST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VBP DIODE
* 2.5 uA, density of the buffer's tail and folding sources
XMN1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=25 L=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPVK VBP TESTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CASCODE GATES
* VCP: self-cascode, bottom device in triode sets the folding sources' V_SD
XMN2 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 XCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 VCP VCP XCP VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPCK VCP TESTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VCN: self-cascode, top device in triode sets the bottom mirror's V_DS
XMP4 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN3 VCN VCN XCN VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4 XCN VCN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCK VCN TEST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* HANDOVER GATE
* replica tail at 1/10, held just inside saturation by an 0.85 uA sink
XMP5 XSW VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* replica switch: W/L = 0.1 at 0.85 uA puts VSW about 0.25 V below the pair's
* upper edge, which centres the handover in the range where both pairs run
XMP6 VSW VSW XSW XSW sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN5 VSW VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1.7 L=2 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMPSK VSW TESTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire load
CW1 VBN VSS 10f
CW2 VBP VSS 10f
CW3 VSW VSS 5f
.ends gs_bias
