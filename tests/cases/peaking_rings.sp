peaking measure: a kick that never dies away
* The AC answers are those of the known case, but the transient runs with the
* series resistor near zero, so the kick rings on undamped: no figure.
* expect: peaking: OUT still rings after the kick
* reject: pm_closed_deg =
VIN IN 0 DC 0.8 AC 1
RSERIES IN X 31.623
LSERIES X OUT 1u
COUT OUT 0 1n
IKICK 0 OUT PULSE(0 2m 2u 1n 1n 10n 1)

.control
set input = in
ac dec 40 10 1g
set loaded_plot = $curplot
alter rseries resistance = 50.596
ac dec 40 10 1g
set unloaded_plot = $curplot
alter rseries resistance = 1e-6
tran 0.2n 6u 0 0.5n
set kick_plot = $curplot
let kick_at = 2e-6
.endc
.include "../../benches/peaking_measure.inc"
.control
echo "CASE DONE"
.endc
.end
