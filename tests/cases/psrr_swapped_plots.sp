psrr measure: the supply and current plots named the other way round
* The same circuit as psrr_known, with supply_plot and current_plot swapped: the
* "PSRR" is then OUT's 1 kOhm answer to 1 A, -60 dB, and the output resistance
* reads 1 mOhm. The case checks that the figures follow the plots' names.
VDD VDD 0 DC 1.8 AC 0
VREFH VREFH 0 1.4
VREFL VREFL 0 0.2
CCOUPLE VDD X 1
RX X 0 1
GSUPPLY 0 OUT X 0 1u
VLEVEL LEVEL 0 0.8
ROUT LEVEL OUT 1k
COUT OUT 0 1.5915n
IPROBE 0 OUT DC 0 AC 0

.control
op
set op_plot = $curplot
set code = 128
alter @vdd[acmag] = 1
ac dec 10 10 1meg
set current_plot = $curplot
alter @vdd[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 10 10 1meg
set supply_plot = $curplot
.endc
.include "../../benches/psrr_measure.inc"
.control
let tol = 0.01
let want = -60.0
set name = psrr_dc_db
.endc
.include "check.inc"
.control
let tol = 1e-5
let want = 1e-3
set name = rout_ohm
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
