* ATEST T-switch: TN -> M -> ATEST, guard holds M at OUT unless TEST is high and PD low.
.subckt gs_atest TN ATEST OUT TEST PD VDD VSS
* Logic PMOS at L = 0.2 um, 1.5 times as wide as at 0.15 um for the same drive: at
* 0.15 um the kit's pfet_01v8 leaks some 200 nA/um at ff, 125 C, at 0.2 um about 1 nA.

* TEST COMPLEMENT
XMTI1 TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMTI2 TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TEST ENABLE
* TE = TEST and not PD = not (TESTB or PD): power-down keeps the path off
* whatever TEST is, through the same break-before-make pair
XMEP1 TEX TESTB VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMEP2 TE PD TEX VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMEN1 TE TESTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN2 TE PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEI1 TEB TE VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMEI2 TEB TE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NON-OVERLAP GENERATOR
* Two cross-coupled NORs, each fed back through two long-L delay inverters
* taken after the gate drivers. Entering test mode the guard is fully off
* (GRD low, GRDB high) before the series gates start to turn on; leaving it
* the series gates are fully off before the guard starts to turn on. The
* tedge bench reads 7.7 to 18.6 ns of gap (ff_cold to ss_hot, 10 % of the
* swing from the off rail).

* guard NOR: GUARD0 = not (TE or SERD)
XMGN1 GUARD0 TE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN2 GUARD0 SERD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGP1 GUARDP TE VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMGP2 GUARD0 SERD GUARDP VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* guard drivers: a few fF of guard gates, minimum size
XMGB1 GRDB GUARD0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMGB2 GRDB GUARD0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGT1 GRD GRDB VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMGT2 GRD GRDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* guard delay: L = 4 um, about 1 ns a stage at ff_cold into the next stage's gate
XMGD1 GRDX GRD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGD2 GRDX GRD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGD3 GRDD GRDX VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGD4 GRDD GRDX VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* series NOR: SER0 = not (TEB or GRDD)
XMSN1 SER0 TEB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN2 SER0 GRDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1 SERP TEB VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMSP2 SER0 GRDD SERP VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* series drivers: SERB drives 92 um of PMOS gate at L = 0.5 and 0.7 um (about
* 0.5 pF), SER 20 um of NMOS
XMSB1 SERB SER0 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSB2 SERB SER0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMST1 SER SERB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMST2 SER SERB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* series delay: as the guard delay
XMSD1 SERX SER VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD2 SERX SER VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD3 SERD SERX VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD4 SERD SERX VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SERIES GATE AT TN
* N: 8 um lvt, the drive up to mid-rail; small for TN's junctions
XMS1N1 TN SER M VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1N2 TN SER M VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* P: L = 0.5 um, as the tree's upper levels: off at TN = 1.4 V with VDD at 1.62 V
* it has V_SG = -0.22 V only, and 0.5 um leaks some 15 times less than 0.35 um
* at ff, 125 C; 28 um wins back most of the drive at 0.9 V, ss_cold
XMS1P1 TN SERB M VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1P2 TN SERB M VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1P3 TN SERB M VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1P4 TN SERB M VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1P5 TN SERB M VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1P6 TN SERB M VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1P7 TN SERB M VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SERIES GATE AT ATEST
* N: 1.5 times the gate at TN; its leakage and load fall on M and the pad
XMS2N1 M SER ATEST VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2N2 M SER ATEST VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2N3 M SER ATEST VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* P: L = 0.7 um. With ATEST held at VDD this gate is off at V_SG = 0, and what
* it leaks lifts M above OUT through the guard: at 0.35 um M stood 48 mV above
* TN at ff, 1.62 V, 125 C and the gate at TN passed 41 nA. 64 um for the drive.
XMS2P1 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P2 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P3 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P4 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P5 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P6 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P7 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P8 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P9 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P10 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P11 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P12 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P13 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P14 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P15 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P16 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GUARD GATE
* L = 0.5 um: off at V_GS = 0 with OUT parked at 0 V, 0.06 nA at ff_hot
* against 0.5 nA at L = 0.15 um; about 150 kOhm on, enough to hold M
XMGDN M GRD OUT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum lvt PMOS: V_SG <= -0.58 V when off
XMGDP M GRDB OUT VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load
* pad route
CWA ATEST VSS 50f
* between the two series gates and the guard
CWM M VSS 4f
* branch from the tree's output, and from the buffer's output
CWT TN VSS 3f
CWO OUT VSS 3f
* gate lines along the series gates
CWS SER VSS 4f
CWB SERB VSS 4f
.ends gs_atest
