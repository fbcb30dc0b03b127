gulch-string: supply rejection and output resistance at code 128
* Datasheet figures and project stretch row psrr. A 1 V small signal on VDD, then
* a 1 A small-signal current into OUT, each from the DC operating point at code
* 128 with 5 pF and 50 kOhm on OUT. PSRR is VDD's signal over OUT's, at 10 Hz (DC),
* 10 kHz and 1 MHz; the output resistance is OUT's signal over the current at
* 10 Hz, with the 50 kOhm load in parallel. The bias current and the references
* come from their own sources, so only VDD carries the signal.

.include "dac_harness.inc"
.include "static_code.inc"

XCODE D0 D1 D2 D3 D4 D5 D6 D7 VDD 0 static_code b7=1
VTEST TESTDRV 0 0
RTEST TESTDRV TEST 1k
VPD PDDRV 0 0
RPD PDDRV PD 1k
VATEST ATEST 0 0
IPROBE 0 OUT DC 0 AC 0

* KLU solver
.option klu

.control
save v(out)
op
set op_plot = $curplot
set code = 128

alter @vdd[acmag] = 1
ac dec 10 10 1meg
set supply_plot = $curplot

alter @vdd[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 10 10 1meg
set current_plot = $curplot
.endc
.include "psrr_measure.inc"
.end
