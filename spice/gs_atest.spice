* ATEST T-switch: TN -> M -> ATEST, guard holds M at OUT while TEST = 0.
.subckt gs_atest TN ATEST OUT TEST PD VDD VSS

* TEST COMPLEMENT
XMTI1 TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTI2 TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TEST ENABLE
* TE = TEST and not PD = not (TESTB or PD): power-down keeps the path off
* whatever TEST is, through the same break-before-make pair
XMEP1 TEX TESTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEP2 TE PD TEX VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEN1 TE TESTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN2 TE PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEI1 TEB TE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEI2 TEB TE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NON-OVERLAP GENERATOR
* Two cross-coupled NORs, each fed back through two long-L delay inverters
* taken after the gate drivers. Entering test mode the guard is fully off
* (GRD low, GRDB high) before the series gates start to turn on; leaving it
* the series gates are fully off before the guard starts to turn on. The
* tedge bench reads 7.6 to 18 ns of gap (ff_cold to ss_hot, 10 % of the
* swing from the off rail).

* guard NOR: GUARD0 = not (TE or SERD)
XMGN1 GUARD0 TE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN2 GUARD0 SERD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGP1 GUARDP TE VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMGP2 GUARD0 SERD GUARDP VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* guard drivers: a few fF of guard gates, minimum size
XMGB1 GRDB GUARD0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGB2 GRDB GUARD0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGT1 GRD GRDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGT2 GRD GRDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* guard delay: L = 4 um, about 1 ns a stage at ff_cold into the next stage's gate
XMGD1 GRDX GRD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGD2 GRDX GRD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGD3 GRDD GRDX VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGD4 GRDD GRDX VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* series NOR: SER0 = not (TEB or GRDD)
XMSN1 SER0 TEB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN2 SER0 GRDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1 SERP TEB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSP2 SER0 GRDD SERP VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* series drivers: SERB drives 40 um of PMOS gate (about 0.1 pF), SER 20 um of NMOS
XMSB1 SERB SER0 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSB2 SERB SER0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMST1 SER SERB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMST2 SER SERB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* series delay: as the guard delay
XMSD1 SERX SER VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD2 SERX SER VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD3 SERD SERX VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD4 SERD SERX VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SERIES GATE AT TN
* Wp = 2 Wn: 2.2 kOhm at 0.85 V, ss_cold; kept small for TN's
* junction leakage (about 0.2 nA at ff_hot) and capacitance
XMS1N1 TN SER M VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1N2 TN SER M VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1P1 TN SERB M VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1P2 TN SERB M VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1P3 TN SERB M VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1P4 TN SERB M VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SERIES GATE AT ATEST
* 1.5 times wider than the gate at TN: 1.45 kOhm at ss_cold; its
* leakage and load fall on M and the pad, not on TN
XMS2N1 M SER ATEST VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2N2 M SER ATEST VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2N3 M SER ATEST VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P1 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P2 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P3 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P4 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P5 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P6 M SERB ATEST VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
