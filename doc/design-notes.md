# Design notes

Failures met while building the first-cut DAC, each with its cause and its fix. Figures are
schematic simulations at tt unless a corner is named, made with `signoff sim` on the bench named.

## Follower cascodes biased into triode

The first follower had 31 dB of loop gain and 11 mV of systematic offset (`transfer`). The cascode
biases VCP and VCN sat so close to the rails that the folding sources and the bottom mirror ran in
triode. We lengthened the cascode bias devices in `gs_bias` (XMP2 from L = 2 to 4 um, XMN4
from 2 to 12 um), which puts VCP near 0.96 V and VCN near 0.92 V. Loop gain then read 52.9 dB at
its lowest point over 0.2 to 1.4 V and the offset change 0.68 mV (`transfer`). Both still miss
the aims of finding R10 (70 dB, 0.3 mV), which are stretch rows of the project.

## Tail handover outside the pairs' common range

In the first cut a single switch device (W/L = 6) handed the tail current from the P pair to the N
pair, with VSW from a replica switch at twice its current density, and the handover window did not
lie inside the range where both pairs run. We made the switch four devices of the pair's own size
(W = 27 um, L = 1 um each) and the replica W/L = 0.1 at 0.85 uA, which puts VSW about 0.25 V below
the P pair's upper edge. The overlap bench drives VSW to each rail in turn to find each pair's
full range: the P pair holds 90 % of its tail up to 1.059 V and the N pair from 0.591 V, and the
normal handover window (0.678 to 0.923 V) lies inside that 468 mV (`overlap`).

## A DC sweep over the codes did not converge

`.dc` over the code needed 75 to 600 Newton iterations a code wherever the tree's gates change, and
some codes failed outright. Every bench over the codes now runs a transient, with a pulse counter
on the D pins behind 1 kOhm and each code held long enough to settle. The sweep holds 2 us a code,
the ramp 1 us.

## The tree's supply came out floating

With the tree in the whole DAC, settling took 5.8 us, the sweep read 4.8 LSB of DNL with 253 rising
steps, and the tree drew no current from VDD at all. ngspice 45 protects only the first 99 port
names of a subcircuit from substitution by a global parameter of the same name. Every bench
defines `.param vdd`, and the tree's VDD was port 266 of 267, behind the 256 taps, so its devices
were joined to a new, floating net named `{vdd}`, and the bit drivers ran from whatever their
leakage left on it (about 1 V). We moved the control, output and supply ports ahead of the taps
(`D0..D7 TN VDD VSS T0..T255`). Settling is now 455 ns (`settle`) and the sweep 0.028 LSB of DNL
(`sweep`). The string keeps its taps first because its supply port, VSS, names no parameter.

## Tree leakage read in a transient

The first tree bench held each code 100 ns in a transient and read the tap source's current 48 ns
into the code. It printed 5.1 uA of leakage at tt. The currents of the ideal tap sources rang from
point to point with the trapezoidal rule, and the path's nodes need some 100 ns to settle to a
nanoampere. The bench now solves the operating point at each code, which also reads R_on without
any charge current.

## Loop gain collapsed at ff_hot

At the first corner runs the follower had 18 dB of loop gain and 17 mV of offset at ff_hot (`transfer`),
and the sweep read 1.2 LSB of INL there. The lvt output device needed under 0.2 V of V_SG to carry its
current at 125 C, so V1 rose above the folding node (1.79 V against 1.84 V) and the P cascode went into
triode. The output device is now a regular-Vt pfet_01v8 of the same size. Its gate sits 0.57 to 0.65 V
lower, the cascode stays saturated at every corner, and the sweep at ff_hot reads 0.27 LSB of INL. The
lowest loop gain is still at ff_hot, 35 dB at 0.2 V, where the P pair's drain leaves it little V_SD.

## The pairs barely overlapped at ss_cold

The overlap bench gave 3.3 mV at ss_cold, below the specification's one LSB: the P pair held its tail up
to 0.765 V and the N pair from 0.761 V. The N pair now sits in its own p-well with its body on its
source (deep n-well in the layout), and its tail mirror is three times wider, so it runs closer to weak
inversion. Both lower the N pair's edge by some 30 mV, and the overlap at ss_cold is 35 mV (`overlap`).

## The handover window wandered with VDD

With VSW from a replica of the P pair's upper edge, the 10 to 90 % handover window lay outside the
pairs' common range at ss_hot and ff_cold. The replica follows VDD one for one, while the middle of the
common range moves only about half as far (0.75 V at 1.62 V, 0.83 to 0.94 V at 1.98 V). A second
replica, a P-pair diode at the pair's own current density under a fixed resistor drop, was tried and
was worse in a scratch run of the overlap bench, with the window 0.08 to 0.65 V above the middle
of the range. VSW now comes from a poly divider at 0.42 VDD, about 2 uA, cut when parked. The window lies inside the range at tt, ss_hot,
ff_cold and ff_hot (`overlap`). At ss_cold it cannot: the window is some 220 mV wide even in weak
inversion, and the range is 35 mV.

## Phase margin under 50 degrees at ff_hot

With the regular-Vt output device the loop bench read 49.7 degrees at ff_hot with 1.4 V in, where the N
pair alone carries the tail and the UGF is highest. The output device's gm is lower than before, so the
nulling resistor that placed the zero for the lvt device left it too close to the right half-plane. The
resistor is now twice as long (l = 16 um). The whole run of the loop bench (`signoff run`, five corners,
three inputs) reads 57.4 degrees at worst, at ff_hot with 1.4 V in.

## Offset moves at the low end at ff_hot (open, R10's aims)

The transfer bench reads the incremental gain 1/(de/dvin) of the closed follower. At ff_hot it is 34.7 dB
at 0.2 V and the offset moves 1.07 mV over the range, against R10's aims of 70 dB and 0.3 mV; the
sweep's INL there is 0.27 LSB, inside the specification's 1 LSB. The loop gain itself is not short: the
loop bench reads 72.3 dB at 10 Hz at that point. The error moves from -1.43 mV at 0.2 V to -0.65 mV at
0.3 V (scratch run of the transfer deck saving the buffer's nodes): the lvt P pair needs only 0.18 V of
V_SG at 125 C, so its sources sit at 0.38 V while the folding node is held at 0.28 V, and 0.10 V of
V_SD puts the pair in triode. Three attempts, each the transfer bench at the five corners in scratch
runs, traded the low end at ff_hot against the bottom mirror's V_DS at the cold corners:
- VCN lower (XMN4 l = 8, then 6): ff_hot 46.4 and 44.6 dB, but ss_cold falls to 49.6 and 45.4 dB and
  its offset change rises to 0.65 and 1.02 mV.
- bottom mirror W = 40 with XMN4 l = 6 (an earlier try): the low end at ff_hot improved, mid-range gain
  at the other corners fell.
- bottom mirror W = 20 or 40 with XMN4 l = 8: worst 44.3 dB and 0.53 mV (W = 40), but tt falls from 76.8
  to 69.2 dB, and the larger mirror adds some 1.3 pF to the mirror's node.
None reaches the aims at every corner; the circuit stays as it was and the rows stay printed as missed.
The P pair's V_SD and the mirror's V_DS share the 0.38 V under SP at 0.2 V in; a wider margin needs a
different input stage (for example the P pair's drains folded into a low-voltage mirror with its own
cascode bias tracking SP).
