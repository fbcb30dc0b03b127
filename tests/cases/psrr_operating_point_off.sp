psrr measure: OUT's operating point 20 mV off its code's level
* A failed operating point leaves OUT away from the code's level; the AC answers
* around it mean nothing, so no figure is printed.
* expect: psrr: OUT's operating point is
* reject: psrr_dc_db =
* reject: rout_ohm =
VDD VDD 0 DC 1.8 AC 0
VREFH VREFH 0 1.4
VREFL VREFL 0 0.2
CCOUPLE VDD X 1
RX X 0 1
GSUPPLY 0 OUT X 0 1u
VLEVEL LEVEL 0 0.82
ROUT LEVEL OUT 1k
IPROBE 0 OUT DC 0 AC 0

.control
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
.include "../../benches/psrr_measure.inc"
.control
echo "CASE DONE"
.endc
.end
