gulch-string: buffered transfer over all 256 codes
* Rows dnl, dnl_mismatch, inl and monotonic, the static transfer. The counter
* holds each code 2 us, twice the settling limit, and OUT is read 20 ns before
* the next code; the steps read there match those between the DC operating
* points to 0.001 LSB. OUT drives the specification's 5 pF and 50 kOhm.
* Bench sweep runs this deck through benches/model.tcl, which puts the fitted model
* beside the transistors at the corners (row model_agreement); make crossings runs
* it as it stands.

.include "dac_harness.inc"
.include "code_counter.inc"

* CODE AND MODE: TEST low through 1 kOhm, ATEST held at 0 V as a tester does
XCODE D0 D1 D2 D3 D4 D5 D6 D7 VDD 0 code_counter hold=2u
VTEST TESTDRV 0 0
RTEST TESTDRV TEST 1k
VPD PDDRV 0 0
RPD PDDRV PD 1k
VATEST ATEST 0 0

* Gear integration: with the trapezoidal rule OUT sat up to 0.03 LSB off its
* operating point at the end of a hold. Only that settled end is read, so the
* truncation test is loose. A .dc over the code took longer: ngspice in HSPICE
* mode solves every point from scratch, with gmin stepping at each code. KLU
* takes a third less time a Newton iteration here than the default solver.
* Step limit 400 ns: the settled end of a hold takes 4 points instead of 15, and
* the figures stay within 0.0001 LSB of a 100 ns limit. Most of the time is the
* tree's select logic switching in the 2 ns after each code edge.
.option method=gear trtol=200 klu

.control
save v(out)
tran 10n 512u 0 400n
let hold_s = 2e-6
set probe = out
.endc
.include "sample_codes.inc"
.include "linearity.inc"
.include "endpoints.inc"
.end
