* Complementary-input two-stage Miller follower with tail-current handover.
.subckt gs_buffer INP INN OUT VBN VBP VCN VCP VSW TEST VDD VSS

* PARK CONTROL
XMTI1 TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTI2 TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT STAGE
* P tail: 4x VBP diode, W/L = 50 keeps V_DS,sat near 0.1 V at 10 uA
XMPT1 SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=25 L=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPT2 SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=25 L=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPT3 SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=25 L=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPT4 SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=25 L=2 ad=7.25 as=7.25 pd=50.58 ps=50.58

* input pair, P side: own n-well on SP; W*L = 108 um^2 a device, sigma(Vos) 1.5 mV
XMPN1 C1 INN SP SP sky130_fd_pr__pfet_01v8_lvt W=27 L=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMPN2 C1 INN SP SP sky130_fd_pr__pfet_01v8_lvt W=27 L=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMPN3 C1 INN SP SP sky130_fd_pr__pfet_01v8_lvt W=27 L=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMPN4 C1 INN SP SP sky130_fd_pr__pfet_01v8_lvt W=27 L=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMPP1 C2 INP SP SP sky130_fd_pr__pfet_01v8_lvt W=27 L=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMPP2 C2 INP SP SP sky130_fd_pr__pfet_01v8_lvt W=27 L=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMPP3 C2 INP SP SP sky130_fd_pr__pfet_01v8_lvt W=27 L=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMPP4 C2 INP SP SP sky130_fd_pr__pfet_01v8_lvt W=27 L=1 ad=7.83 as=7.83 pd=54.58 ps=54.58

* handover switch: four devices the size of a pair device, so the switch takes
* the tail over about 250 mV of input (10 to 90 %), centred near 0.8 V by VSW
XMSW1 NTG VSW SP SP sky130_fd_pr__pfet_01v8_lvt W=27 L=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMSW2 NTG VSW SP SP sky130_fd_pr__pfet_01v8_lvt W=27 L=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMSW3 NTG VSW SP SP sky130_fd_pr__pfet_01v8_lvt W=27 L=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMSW4 NTG VSW SP SP sky130_fd_pr__pfet_01v8_lvt W=27 L=1 ad=7.83 as=7.83 pd=54.58 ps=54.58

* N tail mirror: diverted current 1:1 onto SN; W/L = 120 keeps it near weak inversion,
* so the N pair's lower edge sits low enough at ss_cold
XMND NTG NTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMNT SN NTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMNTK NTG TEST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair, N side: W*L = 30 um^2 a device, sigma(Vos) 1.0 mV. Body on SN, in its own
* p-well over deep n-well: without body effect the lower edge drops some 30 mV
XMNN1 A1 INN SN SN sky130_fd_pr__nfet_01v8_lvt W=15 L=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNN2 A1 INN SN SN sky130_fd_pr__nfet_01v8_lvt W=15 L=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNN3 A1 INN SN SN sky130_fd_pr__nfet_01v8_lvt W=15 L=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNN4 A1 INN SN SN sky130_fd_pr__nfet_01v8_lvt W=15 L=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNP1 A2 INP SN SN sky130_fd_pr__nfet_01v8_lvt W=15 L=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNP2 A2 INP SN SN sky130_fd_pr__nfet_01v8_lvt W=15 L=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNP3 A2 INP SN SN sky130_fd_pr__nfet_01v8_lvt W=15 L=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNP4 A2 INP SN SN sky130_fd_pr__nfet_01v8_lvt W=15 L=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* SUMMING STAGE
* folding sources: 4.8x VBP diode, 12 uA, L = 2 for output resistance
XMPF1 A1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPF2 A1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPF3 A2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPF4 A2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=2 ad=17.4 as=17.4 pd=120.58 ps=120.58

* cascodes
XMPC1 B1 VCP A1 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPC2 V1 VCP A2 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNC1 B1 VCN C1 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNC2 V1 VCN C2 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bottom mirror: W/L = 5 at 17 uA, strong inversion for matching
XMNM1 C1 B1 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNM2 C2 B1 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* OUTPUT STAGE
* output PMOS: W/L = 210 for headroom at code 255 from 1.62 V. Regular Vt: an lvt device
* needs under 0.2 V of V_SG at ff_hot, which put V1 above the folding node and the
* P cascode in triode (18 dB of loop gain)
XMPO1 OUT V1 VDD VDD sky130_fd_pr__pfet_01v8 W=35 L=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPO2 OUT V1 VDD VDD sky130_fd_pr__pfet_01v8 W=35 L=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPO3 OUT V1 VDD VDD sky130_fd_pr__pfet_01v8 W=35 L=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58

* output sink: 9x VBN diode, 45 uA for falling slew into 5 pF
XMNO OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=90 L=2 ad=26.1 as=26.1 pd=180.58 ps=180.58

* Miller capacitor with nulling resistor: l = 16 puts the zero in the left half-plane
* against the regular-Vt output device's lower gm (PM 49.7 deg at ff_hot, 1.4 V, with l = 8)
XRZ V1 MZ VSS sky130_fd_pr__res_high_po_1p41 l=16
XCC MZ OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* park switches
XMPK V1 TESTB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNK OUT TEST VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load
CW1 SP VSS 20f
CW2 V1 VSS 15f
CW3 OUT VSS 30f
CW4 A2 VSS 10f
CW5 C2 VSS 10f
.ends gs_buffer
