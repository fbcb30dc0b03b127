gulch-string: follower loop gain and phase margin
* Row phase_margin, at inputs of 0.2, 0.8 and 1.4 V (the row's vin). The bias
* and the follower are the DAC's own blocks, fed by 5 uA on their own supply.
* The loop is opened where the top level closes it, between OUT and INN: a
* 1 TH inductor keeps it closed for the operating point and a 1 TF capacitor
* injects the test signal at INN, so T = -v(out)/v(inn). OUT carries the
* specification's 5 pF and 50 kOhm and INN's own gate load stays on it; OUT also
* drives the ATEST switch's guard, and ATEST is held at 0 V as a tester does. INP is
* fed through the tree's path budget, 40 kOhm and 1.5 pF, above the largest path
* resistance that the tree bench reads at any corner.

.include "../spice/gs_bias.spice"
.include "../spice/gs_buffer.spice"
.include "../spice/gs_atest.spice"

VDD VDD 0 {vdd}
VBIASSUP BIASSUP 0 {vdd}
IBIAS BIASSUP IBIAS 5u
VTEST TEST 0 0
VIN VINSRC 0 {vin}
RPATH VINSRC INP 40k
CPATH INP 0 1.5p
VATEST ATEST 0 0

XBIAS IBIAS VBN VBP VCN VCP VSW TEST VDD 0 gs_bias
XBUF INP INN OUT VBN VBP VCN VCP VSW TEST VDD 0 gs_buffer
XATEST INP ATEST OUT TEST VDD 0 gs_atest
CLOAD OUT 0 5p
RLOAD OUT 0 50k

* loop break
LBREAK OUT INN 1T
CINJ INJ INN 1T
VAC INJ 0 DC 0 AC 1

.control
save v(out) v(inn)
ac dec 40 10 1g
let t = -v(out) / v(inn)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phu find tph at=ugf
meas ac dcgain_db find tdb at=10
let pm_deg = 180 + phu
let ugf_mhz = ugf / 1e6
print pm_deg ugf_mhz dcgain_db
.endc
.end
