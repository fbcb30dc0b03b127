gulch-string: ATEST switch resistance in test mode, leakage into TN in normal mode
* Project rows tswitch_ron and tswitch_leak. Three copies of bias, follower and
* ATEST switch share one TN source, swept over the string's range 0.2 to 1.4 V:
*  test mode (TEST high): the tester holds ATEST 10 mV below TN; the switch's
*    resistance is 10 mV over the current through it.
*  normal mode (TEST low), ATEST held at 0 V and at VDD by the tester: the
*    current that leaves the TN source is the leakage into the tree's node.
* Each follower is closed OUT to INN, so the guard sees the real OUT.

.include "../spice/gs_bias.spice"
.include "../spice/gs_buffer.spice"
.include "../spice/gs_atest.spice"

VDD VDD 0 {vdd}
VBIASSUP BIASSUP 0 {vdd}
* TN is ramped slowly in a transient rather than swept by .dc: ngspice in HSPICE
* mode solves each point of a .dc afresh, with gmin stepping at every point here
* (some 400 s a corner), while the transient starts each point from the last (some
* 7 s). At 0.01 V/s the current that charges TN's picofarad is some 10 fA, against
* leakage of 5 to 70 pA; the figures match the .dc sweep's to 0.1 %.
VTN TNS 0 PWL(0 0.2 120 1.4)
VTESTHI TESTHI 0 {vdd}
VTESTLO TESTLO 0 0
VPD PD 0 0

* TEST MODE
IBIAST BIASSUP IBT 5u
VAMT TNS TNT 0
VFORCE TNS ATT 10m
XBIAST IBT VBNT VBPT VCNT VCPT VSWT PARKT TESTHI PD VDD 0 gs_bias
XBUFT TNT OUTT OUTT VBNT VBPT VCNT VCPT VSWT PARKT VDD 0 gs_buffer
XATT TNT ATT OUTT TESTHI PD VDD 0 gs_atest

* NORMAL MODE, ATEST AT 0 V
IBIASL BIASSUP IBL 5u
VAML TNS TNL 0
XBIASL IBL VBNL VBPL VCNL VCPL VSWL PARKL TESTLO PD VDD 0 gs_bias
XBUFL TNL OUTL OUTL VBNL VBPL VCNL VCPL VSWL PARKL VDD 0 gs_buffer
XATL TNL 0 OUTL TESTLO PD VDD 0 gs_atest
CLOADL OUTL 0 5p
RLOADL OUTL 0 50k

* NORMAL MODE, ATEST AT VDD
IBIASH BIASSUP IBH 5u
VAMH TNS TNH 0
XBIASH IBH VBNH VBPH VCNH VCPH VSWH PARKH TESTLO PD VDD 0 gs_bias
XBUFH TNH OUTH OUTH VBNH VBPH VCNH VCPH VSWH PARKH VDD 0 gs_buffer
XATH TNH VDD OUTH TESTLO PD VDD 0 gs_atest
CLOADH OUTH 0 5p
RLOADH OUTH 0 50k

.control
save v(tns) v(att) i(vforce) i(vaml) i(vamh)
tran 1 120 0 1
.endc
.include "tswitch_measure.inc"
.end
