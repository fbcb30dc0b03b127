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

XBIAS IBIAS VBN VBP VCN VCP VSW TEST VDD 0 gs_bias
XBUF TN OUT OUT VBN VBP VCN VCP VSW TEST VDD 0 gs_buffer
XAT TN ATEST OUT TEST VDD 0 gs_atest
CLOAD OUT 0 5p
RLOAD OUT 0 50k

.control
save v(tn) v(test) v(out) v(vdd) v(xat.grd) v(xat.grdb) v(xat.ser) v(xat.serb)
tran 0.05n 1.5u 0 0.05n
* gate voltages as fractions of VDD
let grd = v(xat.grd) / v(vdd)
let grdb = v(xat.grdb) / v(vdd)
let ser = v(xat.ser) / v(vdd)
let serb = v(xat.serb) / v(vdd)
* entering test mode: guard off (GRD under 0.1, GRDB over 0.9), series starting on
meas tran g_n_off when grd=0.1 fall=1 td=150n
meas tran g_p_off when grdb=0.9 rise=1 td=150n
meas tran s_n_on when ser=0.1 rise=1 td=150n
meas tran s_p_on when serb=0.9 fall=1 td=150n
let g_off = g_n_off
if g_p_off > g_off
  let g_off = g_p_off
end
let s_on = s_n_on
if s_p_on < s_on
  let s_on = s_p_on
end
let gap_rise_ns = (s_on - g_off) * 1e9
* leaving test mode: series off, guard starting on
meas tran s_n_off when ser=0.1 fall=1 td=1.15u
meas tran s_p_off when serb=0.9 rise=1 td=1.15u
meas tran g_n_on when grd=0.1 rise=1 td=1.15u
meas tran g_p_on when grdb=0.9 fall=1 td=1.15u
let s_off = s_n_off
if s_p_off > s_off
  let s_off = s_p_off
end
let g_on = g_n_on
if g_p_on < g_on
  let g_on = g_p_on
end
let gap_fall_ns = (g_on - s_off) * 1e9
let bbm_ns = gap_rise_ns
if gap_fall_ns < bbm_ns
  let bbm_ns = gap_fall_ns
end
print bbm_ns gap_rise_ns gap_fall_ns
.endc
.end
