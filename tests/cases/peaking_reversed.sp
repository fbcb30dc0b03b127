peaking measure: the same two loops, the lightly damped one unloaded
* An RLC low-pass, L = 1 uH and C = 1 nF (5.03 MHz), stands for the closed loop from
* IN to OUT. With R = 31.623 Ohm the damping is 0.5: |H| = 1 where the phase is
* -90 degrees, a second-order margin of 51.83 degrees and 1.249 dB of peaking. With
* R = 50.596 Ohm it is 0.8: 72.9 degrees and no peaking. The lesser margin and the
* larger peaking are printed whichever plot holds them. The kick decays with the
* first loop's damping.
VIN IN 0 DC 0.8 AC 1
RSERIES IN X 50.596
LSERIES X OUT 1u
COUT OUT 0 1n
IKICK 0 OUT PULSE(0 2m 2u 1n 1n 10n 1)

.control
set input = in
ac dec 40 10 1g
set loaded_plot = $curplot
alter rseries resistance = 31.623
ac dec 40 10 1g
set unloaded_plot = $curplot
alter rseries resistance = 31.623
tran 0.2n 6u 0 0.5n
set kick_plot = $curplot
let kick_at = 2e-6
.endc
.include "../../benches/peaking_measure.inc"
.control
let tol = 0.05
let want = 51.83
set name = pm_closed_deg
.endc
.include "check.inc"
.control
let tol = 0.01
let want = 1.249
set name = peaking_db
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
