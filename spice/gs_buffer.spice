* Complementary-input two-stage Miller follower with tail-current handover.
.subckt gs_buffer INP INN OUT VBN VBP VCN VCP VSW PARK VDD VSS
* One instance a drawn finger: the kit's Vth shift depends on a finger's W, and in weak
* inversion 120 um drawn as one device read 2 % off eight fingers of 15 um

* PARK CONTROL
XMTI1 PARKB PARK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTI2 PARKB PARK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT STAGE
* P tail: 4x VBP diode, W/L = 50 keeps V_DS,sat near 0.1 V at 10 uA
XMPT1A SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMPT1B SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMPT2A SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMPT2B SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMPT3A SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMPT3B SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMPT4A SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMPT4B SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58

* input pair, P side: own n-well on SP; W*L = 108 um^2 a device, sigma(Vos) 1.5 mV
XMPN1A C1 INN SP SP sky130_fd_pr__pfet_01v8_lvt W=13.5 L=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
XMPN1B C1 INN SP SP sky130_fd_pr__pfet_01v8_lvt W=13.5 L=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
XMPN2A C1 INN SP SP sky130_fd_pr__pfet_01v8_lvt W=13.5 L=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
XMPN2B C1 INN SP SP sky130_fd_pr__pfet_01v8_lvt W=13.5 L=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
XMPN3A C1 INN SP SP sky130_fd_pr__pfet_01v8_lvt W=13.5 L=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
XMPN3B C1 INN SP SP sky130_fd_pr__pfet_01v8_lvt W=13.5 L=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
XMPN4A C1 INN SP SP sky130_fd_pr__pfet_01v8_lvt W=13.5 L=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
XMPN4B C1 INN SP SP sky130_fd_pr__pfet_01v8_lvt W=13.5 L=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
XMPP1A C2 INP SP SP sky130_fd_pr__pfet_01v8_lvt W=13.5 L=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
XMPP1B C2 INP SP SP sky130_fd_pr__pfet_01v8_lvt W=13.5 L=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
XMPP2A C2 INP SP SP sky130_fd_pr__pfet_01v8_lvt W=13.5 L=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
XMPP2B C2 INP SP SP sky130_fd_pr__pfet_01v8_lvt W=13.5 L=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
XMPP3A C2 INP SP SP sky130_fd_pr__pfet_01v8_lvt W=13.5 L=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
XMPP3B C2 INP SP SP sky130_fd_pr__pfet_01v8_lvt W=13.5 L=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
XMPP4A C2 INP SP SP sky130_fd_pr__pfet_01v8_lvt W=13.5 L=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
XMPP4B C2 INP SP SP sky130_fd_pr__pfet_01v8_lvt W=13.5 L=1 ad=3.915 as=3.915 pd=27.58 ps=27.58

* handover switch: four devices of the pair's W/L at the shortest lvt length, so
* the switch takes the tail over about 230 mV of input (10 to 90 %), centred near
* 0.8 V by VSW. Short devices keep their gate charge small: at L = 1 um the SP swing
* of a full-scale step kicked VSW by 180 mV
XMSW1 NTG VSW SP SP sky130_fd_pr__pfet_01v8_lvt W=9.45 L=0.35 ad=2.74 as=2.74 pd=19.48 ps=19.48
XMSW2 NTG VSW SP SP sky130_fd_pr__pfet_01v8_lvt W=9.45 L=0.35 ad=2.74 as=2.74 pd=19.48 ps=19.48
XMSW3 NTG VSW SP SP sky130_fd_pr__pfet_01v8_lvt W=9.45 L=0.35 ad=2.74 as=2.74 pd=19.48 ps=19.48
XMSW4 NTG VSW SP SP sky130_fd_pr__pfet_01v8_lvt W=9.45 L=0.35 ad=2.74 as=2.74 pd=19.48 ps=19.48

* N tail mirror: diverted current 1:1 onto SN; W/L = 120 keeps it near weak inversion,
* so the N pair's lower edge sits low enough at ss_cold
XMNDA NTG NTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNDB NTG NTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNDC NTG NTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNDD NTG NTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNDE NTG NTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNDF NTG NTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNDG NTG NTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNDH NTG NTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNTA SN NTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNTB SN NTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNTC SN NTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNTD SN NTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNTE SN NTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNTF SN NTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNTG SN NTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNTH SN NTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* keep-alive into NTG: W/L = 1/2 on VBP is 1/25 of the VBP diode, 0.1 uA, so the tail
* never starves below the handover and SN follows the input; off in park (VBP at VDD)
XMKA NTG VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNTK NTG PARK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair, N side: W*L = 30 um^2 a device, sigma(Vos) 1.0 mV. Body on SN, in its own
* p-well over deep n-well: without body effect the lower edge drops some 30 mV
XMNN1A A1 INN SN SN sky130_fd_pr__nfet_01v8_lvt W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMNN1B A1 INN SN SN sky130_fd_pr__nfet_01v8_lvt W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMNN2A A1 INN SN SN sky130_fd_pr__nfet_01v8_lvt W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMNN2B A1 INN SN SN sky130_fd_pr__nfet_01v8_lvt W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMNN3A A1 INN SN SN sky130_fd_pr__nfet_01v8_lvt W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMNN3B A1 INN SN SN sky130_fd_pr__nfet_01v8_lvt W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMNN4A A1 INN SN SN sky130_fd_pr__nfet_01v8_lvt W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMNN4B A1 INN SN SN sky130_fd_pr__nfet_01v8_lvt W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMNP1A A2 INP SN SN sky130_fd_pr__nfet_01v8_lvt W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMNP1B A2 INP SN SN sky130_fd_pr__nfet_01v8_lvt W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMNP2A A2 INP SN SN sky130_fd_pr__nfet_01v8_lvt W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMNP2B A2 INP SN SN sky130_fd_pr__nfet_01v8_lvt W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMNP3A A2 INP SN SN sky130_fd_pr__nfet_01v8_lvt W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMNP3B A2 INP SN SN sky130_fd_pr__nfet_01v8_lvt W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMNP4A A2 INP SN SN sky130_fd_pr__nfet_01v8_lvt W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMNP4B A2 INP SN SN sky130_fd_pr__nfet_01v8_lvt W=7.5 L=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58

* SUMMING STAGE
* folding sources: 4.8x VBP diode, 12 uA, L = 2 for output resistance
XMPF1A A1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPF1B A1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPF1C A1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPF1D A1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPF2A A1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPF2B A1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPF2C A1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPF2D A1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPF3A A2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPF3B A2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPF3C A2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPF3D A2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPF4A A2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPF4B A2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPF4C A2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPF4D A2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58

* cascodes
XMPC1 B1 VCP A1 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPC2 V1 VCP A2 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNC1 B1 VCN C1 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNC2 V1 VCN C2 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bottom mirror: W/L = 5 at 17 uA, strong inversion for matching
XMNM1A C1 B1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNM1B C1 B1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNM2A C2 B1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNM2B C2 B1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* OUTPUT STAGE
* output PMOS: W/L = 210 for headroom at code 255 from 1.62 V. Regular Vt: an lvt device
* needs under 0.2 V of V_SG at ff_hot, which put V1 above the folding node and the
* P cascode in triode (18 dB of loop gain)
XMPO1A OUT V1 VDD VDD sky130_fd_pr__pfet_01v8 W=17.5 L=0.5 ad=5.075 as=5.075 pd=35.58 ps=35.58
XMPO1B OUT V1 VDD VDD sky130_fd_pr__pfet_01v8 W=17.5 L=0.5 ad=5.075 as=5.075 pd=35.58 ps=35.58
XMPO2A OUT V1 VDD VDD sky130_fd_pr__pfet_01v8 W=17.5 L=0.5 ad=5.075 as=5.075 pd=35.58 ps=35.58
XMPO2B OUT V1 VDD VDD sky130_fd_pr__pfet_01v8 W=17.5 L=0.5 ad=5.075 as=5.075 pd=35.58 ps=35.58
XMPO3A OUT V1 VDD VDD sky130_fd_pr__pfet_01v8 W=17.5 L=0.5 ad=5.075 as=5.075 pd=35.58 ps=35.58
XMPO3B OUT V1 VDD VDD sky130_fd_pr__pfet_01v8 W=17.5 L=0.5 ad=5.075 as=5.075 pd=35.58 ps=35.58

* output sink: 9x VBN diode, 45 uA for falling slew into 5 pF
XMNOA OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=22.5 L=2 ad=6.525 as=6.525 pd=45.58 ps=45.58
XMNOB OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=22.5 L=2 ad=6.525 as=6.525 pd=45.58 ps=45.58
XMNOC OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=22.5 L=2 ad=6.525 as=6.525 pd=45.58 ps=45.58
XMNOD OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=22.5 L=2 ad=6.525 as=6.525 pd=45.58 ps=45.58

* Miller capacitor with nulling resistor: l = 32 (about 7.6 kOhm) puts the zero in
* the left half-plane below the UGF, and 29 x 29 um (1.7 pF) holds the N pair's
* UGF at 1.4 V in; PM 65 deg at ff_hot with 5 pF alone, against 46 deg at l = 16, 27 x 27
XRZ V1 MZ VSS sky130_fd_pr__res_high_po_1p41 l=32
XCC MZ OUT sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* park switches
XMPK V1 PARKB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNK OUT PARK VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends gs_buffer
