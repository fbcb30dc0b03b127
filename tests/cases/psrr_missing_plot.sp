psrr measure: the current plot never made
* The deck stops after the supply sweep and names no current plot: no figure.
* expect: psrr: a plot or the code is not named
* reject: psrr_dc_db =
VDD VDD 0 DC 1.8 AC 0
VREFH VREFH 0 1.4
VREFL VREFL 0 0.2
VLEVEL LEVEL 0 0.8
ROUT LEVEL OUT 1k
CCOUPLE VDD OUT 1n

.control
op
set op_plot = $curplot
set code = 128
alter @vdd[acmag] = 1
ac dec 10 10 1meg
set supply_plot = $curplot
.endc
.include "../../benches/psrr_measure.inc"
.control
echo "CASE DONE"
.endc
.end
