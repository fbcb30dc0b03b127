* Bias for gs_buffer from the 5 uA on IBIAS; VSW from a divider of VDD.
.subckt gs_bias IBIAS VBN VBP VCN VCP VSW PARK TEST PD VDD VSS

* PARK CONTROL
* PARKB = not (TEST or PD); PARK also parks the follower, whose drawn core takes
* one park line
XMPR1 PARKX TEST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR2 PARKB PD PARKX VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR1 PARKB TEST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR2 PARKB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* about 4 um of gate in the follower and 10 fF of line
XMPI PARK PARKB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI PARK PARKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT DIODE
* 1 uA/sq, moderate inversion; unit of every NMOS mirror below
XMNB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VBN gate, cut and grounded when parked
XMNS VBN PARKB IBIAS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS VBN PARK IBIAS VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNVK VBN PARK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VBP DIODE
* 2.5 uA, density of the buffer's tail and folding sources
XMN1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=25 L=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPVK VBP PARKB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CASCODE GATES
* VCP: self-cascode, bottom device in triode sets the folding sources' V_SD
XMN2 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 XCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 VCP VCP XCP VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPCK VCP PARKB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VCN: self-cascode, top device in triode sets the bottom mirror's V_DS
XMP4 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN3 VCN VCN XCN VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4 XCN VCN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCK VCN PARK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* HANDOVER GATE
* VSW at 0.49 VDD from a poly divider, about 2 uA. The pairs' common range moves about
* half as far as VDD, and a P-pair replica, which follows VDD one for one, left the
* window outside it at ss_hot and ff_cold. Cut from VSS when parked.
XRSW1 VDD DIV1 VSS sky130_fd_pr__res_high_po_0p35 l=96
XRSW2 DIV1 DIV2 VSS sky130_fd_pr__res_high_po_0p35 l=96
XRSW3 DIV2 DIV3 VSS sky130_fd_pr__res_high_po_0p35 l=96
XRSW4 DIV3 DIV4 VSS sky130_fd_pr__res_high_po_0p35 l=96
XRSW5 DIV4 VSW VSS sky130_fd_pr__res_high_po_0p35 l=96
XRSW6 VSW DIV5 VSS sky130_fd_pr__res_high_po_0p35 l=115
XRSW7 DIV5 DIV6 VSS sky130_fd_pr__res_high_po_0p35 l=115
XRSW8 DIV6 DIV7 VSS sky130_fd_pr__res_high_po_0p35 l=115
XRSW9 DIV7 DIVB VSS sky130_fd_pr__res_high_po_0p35 l=115
XMNSW DIVB PARKB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds VSW against the switch gates' coupling from SP
XCSW VSW VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMPSK VSW PARKB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire load
CW1 VBN VSS 10f
CW2 VBP VSS 10f
CW3 VSW VSS 5f
CW4 PARK VSS 10f
.ends gs_bias
