gulch-string: ATEST switch drive on the TEST edges
* Project row tedge_bbm (finding R8). TEST rises at 0.2 us and falls at 1.2 us
* through a pin driver. Entering test mode the guard must be off before the
* series gates start to turn on; leaving it the series gates must be off before
* the guard starts to turn on, or TN is tied to the moving OUT. A gate is read as
* off past 10 % of the swing from its off rail and as turning on past the same
* point, so the gap is the time both are off, each edge; bbm_ns is the lesser.
* TN comes from a top code, 1.395 V, through the tree's path budget (40 kOhm,
* 1.5 pF), where the parked OUT moves furthest, and the follower parks and wakes
* on the same TEST, so the drivers see their real loads and supply.

.include "../spice/gs_bias.spice"
.include "../spice/gs_buffer.spice"
.include "../spice/gs_atest.spice"
.include "pin_driver.inc"

VDD VDD 0 {vdd}
VBIASSUP BIASSUP 0 {vdd}
IBIAS BIASSUP IBIAS 5u
VTN TNS 0 1.395
RPATH TNS TN 40k
CPATH TN 0 1.5p
* the tester's meter on ATEST: 100 MOhm and 20 pF, at 0 V before test mode
RATEST ATEST 0 100meg
CATEST ATEST 0 20p

VTESTS TESTS 0 PULSE(0 {vdd} 200n 100p 100p 1u 10u)
XDT TESTS TEST VDD 0 pin_driver
VPD PD 0 0

XBIAS IBIAS VBN VBP VCN VCP VSW PARK TEST PD VDD 0 gs_bias
XBUF TN OUT OUT VBN VBP VCN VCP VSW PARK VDD 0 gs_buffer
XAT TN ATEST OUT TEST PD VDD 0 gs_atest
CLOAD OUT 0 5p
RLOAD OUT 0 50k

.control
save v(tn) v(test) v(out) v(vdd) v(xat.grd) v(xat.grdb) v(xat.ser) v(xat.serb)
tran 0.05n 1.5u 0 0.05n
set guard = xat.grd
set guardb = xat.grdb
set series = xat.ser
set seriesb = xat.serb
let rise_from = 150e-9
let fall_from = 1.15e-6
.endc
.include "tedge_measure.inc"
.end
