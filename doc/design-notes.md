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

## Phase margin read with the wrong load and the wrong break

The loop bench hung 50 kOhm on OUT and broke the loop with a 1 TH inductor and a 1 TF capacitor, so OUT
no longer carried the input pairs' gates and the 28 uA of the load raised the output device's gm. With
the loop broken by a series source between OUT and INN, the real string and tree at INP and 5 pF alone on
OUT, the margin was 46.2 degrees at ff_hot with 1.4 V in, 49.9 at ff_cold and 55.9 at tt (`signoff sim
... loop`, schematic). At 1.4 V the N pair alone carries the tail and the UGF is highest (12 MHz at
ff_hot, 18 MHz at ff_cold). Scratch runs of the loop bench at ff_hot and 1.4 V, one change at a time:
nulling resistor l = 24 um, 52.9 degrees; l = 32 um, 58.5; the N tail mirror at 0.75 of the tail, 54.4
(not taken, it moves the pairs' balance); l = 24 um with a 30 x 30 um MIM, 61.9. We took l = 32 um
(about 7.6 kOhm) with a 29 x 29 um MIM: 65.1 degrees at ff_hot and 68.2 at ff_cold with 1.4 V in, 75 or
more at the other corners, both loads. Settling from code 0 to 255 at ss_hot rose from 298 to 343 ns
(`settle`), since the tail slews a larger capacitor.

## VSW kicked by the handover switch's gate charge

A full-scale step moved the handover gate VSW by 180 mV (tt) and 177 mV (ss_hot) from its settled value
(scratch copy of the settle deck printing v(xdac.vsw)). The four switch devices were the pair's own size,
W = 27 um and L = 1 um, about 0.6 pF of gate to SP, against 0.2 pF of MIM on a divider of about 220 kOhm,
so SP's swing coupled onto VSW and took some 200 ns to leak away. The switch needs no matching, so its
devices now keep the pair's W/L at the shortest lvt length (W = 9.45 um, L = 0.35 um), with an eighth of
the gate area. The kick fell to 34 mV at tt and 33 mV at ss_hot. The shorter devices moved the handover
window some 150 mV lower, so the divider now sits at 0.49 VDD instead of 0.42 (XRSW1-5 l = 96 um, XRSW6-9
l = 115 um). The window then lies inside the pairs' common range at tt, ss_hot, ff_cold and ff_hot, with
73 mV or more to spare at ff_cold (`overlap`, schematic).

## Handover window at ss_cold, three attempts

At 1.62 V and -40 C the range where both pairs hold 90 % of the tail is narrower than any 10 to 90 %
handover. A handover between two weak-inversion sides needs about 2 n Ut ln 9 of input, some 120 mV at
-40 C, and ours runs in moderate inversion. Each attempt was the overlap bench at ss_cold (schematic,
scratch copy), with the nulling resistor and MIM of the section above:
1. Switch at L = 0.35 um with the pair's W/L, VSW at 0.49 VDD (adopted, for the kick above): range
   58.6 mV (0.706 to 0.765 V), window 208 mV (0.586 to 0.794 V).
2. P pair devices W = 54 um, L = 0.5 um (the same gate area, so the same mismatch): range 95.5 mV (0.736
   to 0.831 V), window 184 mV. The P pair's lower V_SG leaves its drains less room at the low end, and the
   loop gain at ff_hot with 0.2 V in fell from 72 to 58 dB (`loop`), so this was not taken.
3. Switch three times wider (W = 28.35 um, L = 0.35 um), to push it into weak inversion: range 69.6 mV,
   window 196 mV.
None places the window inside the range. The specification's own row, `overlap` (at least one LSB), is
met with 58.6 mV on the schematic and 56.6 mV with the buffer extracted (CI run in the README). The project row overlap_window stays missed at ss_cold with the adopted circuit's
figures, and is listed as pending; closing it needs a range of some 150 mV at ss_cold, that is a
different input stage (for example the P pair on a separate, higher supply or a rail-to-rail stage with
a charge-pumped tail).

## Extracted phase margin lost to wiring around the folding nodes

The first floor plan of the buffer stacked every row beside one trunk channel at the left edge, with
every trunk running to the top edge. At ff_hot with 1.4 V in the extracted loop read 39.5 degrees against
46.2 on the schematic (the compensation was then l = 16 um and 27 x 27 um). Dropping the extracted wire
capacitors one net at a time in scratch runs of the loop deck showed A1 and A2 costing 6 degrees, B1 3
and C1, C2 2, mostly through coupling: A1 to A2 20 fF, B1 to V1 18 fF, A2 to B1 15 fF, from adjacent
trunks and 60 um of parallel tracks. The layout now has two columns round a central channel, each
signal trunk between supply or bias trunks, trunks only as long as their tracks, the P cascodes next to
the channel, and B1 and V1 on different rows. The layout costs 2.7 degrees with the present
compensation: 63.1 extracted against 65.9 on the schematic (`signoff run signoff/gs_buffer.toml`,
ff_hot, 1.4 V, 5 pF alone).

## Layout rule failures of the first drawn buffer

- Metal-2 tracks from both columns met at the same height in the channel, shorting OUT to VDD. The left
  column's tracks now cross the channel on metal 4.
- Magic's full rules flagged LU.3 (p-diffusion more than 15 um from an n-tap) between the two rows of the
  tail and folding block. An n-tap strip on local interconnect now runs between the rows.
- Gate pads of one-finger devices were under the 0.083 um2 metal-1 area; the pads are grown outward. The
  source strap of the 0.15 um switches sat 0.04 um from the gate pad and now starts beyond the source
  column. Metal-3 and metal-4 pads of 0.6 um at a 0.8 um pitch broke spacing and are now 0.5 um. The
  n-well of a mirrored row was drawn on the wrong side; well edges now follow the row's direction.

## Schematic widths against the drawn fingers

With the buffer extracted, the overlap bench read 71.1 mV of common range at ss_cold against 58.6 mV on
the schematic, and its replica check (the handover switch's replica against the N mirror diode's)
was 1.84 % off. The kit's Vth shift carries a term in 1/W of each device, and the extraction gives one
device a drawn finger: XMND, 120 um in the schematic, is eight fingers of 15 um. In weak inversion at
-40 C the fraction of a millivolt that this moves is 2 % of current. The schematic now has one instance
a drawn finger (XMPT, XMPN, XMPP, XMNN, XMNP, XMNM and XMPO in two, XMPF and XMNO in four, XMND and
XMNT in eight), and so do the overlap bench's replicas.

## Measurement includes read as netlist lines

ngspice 45 reads the control lines of an included file as netlist lines when `.control` is its first
line, and then strips every `$word` after white space as a comment: `alter rload resistance = $rload`
lost its value and `repeat $&n` looped without end. signoff inlines includes itself, so only the
plain-ngspice known-answer cases met it. Every measurement include now opens with comment lines. In
the same work a `>` inside a `let` was taken as an output redirect and wrote a stray file; comparisons
in `let` now use `gt`.

## A DC sweep of the code cost more than the transient

signoff runs ngspice in its HSPICE mode, where every point of a `.dc` is solved afresh as an operating
point. On the whole DAC the direct solve never converges (traced to the N input pair with its body on
SN), so each code took gmin stepping, about 550 iterations and 2.8 s at tt; the full 256-code `.dc` took
507 s at tt, against 272 s for the transient. A slow quasi-static transient took about 2,500 iterations a
code. The static sweep therefore stays a transient with each code held 2 us.

## Trapezoidal integration error in the transient benches

At the end of a 2 us hold the trapezoidal sweep left OUT up to 0.032 LSB off its DC value near
mid-scale: DNL read 0.027 LSB at tt against 0.00014 LSB from the 256 DC operating points (scratch runs,
schematic). With Gear integration, a loose truncation test (`trtol=200`, only the settled end of each
hold is read), a 100 ns step limit and KLU, the sweep matches the DC steps to 0.0006 LSB at tt and at 26
spot codes at ss_hot to 0.0001 LSB, in about 100 s instead of 270 s. The atest bench got the same
integration (80 s instead of 232 s at tt, INL 0.0623 against 0.0645 LSB). The ramp read 0.021 LSB with a
50 ns step and 0.155 LSB with 100 ns under the trapezoidal rule, so it also moved to Gear with the same options (0.016 LSB in 104 s at tt,
`signoff sim ... ramp`, extracted buffer). The start-up
bench showed the same error as ringing: at ss_cold the wake to code 255 read 6.39 us (CI run of the commit
"Extracted buffer in the DAC configuration ..."), because OUT rang by about 1 mV round its final value for
microseconds at the 100 ns step, and so did TN and the cascode biases. With Gear OUT is settled within
2 us and the bench reads 1.43 us at ss_cold (`signoff sim ... startup`, extracted buffer). The settle
bench moved to Gear as well; there it is the slower reading (worst step 660 ns against 610 ns at ss_hot,
scratch run, extracted buffer), and both are far inside 1000 ns.

## The tree's DC sweep at ff_cold

The tree bench's direct solve fails at ff_cold after 100 iterations (also at -20 C, not at 0 C, and only
with the NMOS gates present), and gmin stepping in decades then cost some 375 iterations a point.
`.option gminfactor=3` brings that to about 85, and the bench from 16 to 8 minutes with identical figures.
KLU made this bench's operating points far worse (1,500 to 5,500 iterations), so it is not used there.

## Crossings of the specification's ranges

`make crossings` ran each block's shortest bench once at the crossings that the ranges allow besides the
five corners (schematic buffer, `signoff sim signoff/crossings/crossings.toml`, 2026-12-25):

| crossing | DNL / INL (LSB) | ATEST INL (LSB) | settle / worst step (ns) | worst PM (deg) | overlap (mV), window | tree R_on (kOhm) / leak (nA) | tswitch leak (nA) | tedge (ns) |
|---|---|---|---|---|---|---|---|---|
| ff, 1.62 V, 125 C | 0.173 / 0.143 | 0.142 | 271 / 512 | not read at 1.4 V | 805, inside | 8.85 / 47.5 | 41.1 | 14.0 |
| ff, 1.62 V, -40 C | 0.0014 / 0.030 | 0.063 | 238 / 418 | 70.2 | 246, outside | 9.25 / 0.029 | 0.005 | 14.2 |
| ss, 1.98 V, 125 C | 0.0033 / 0.189 | 0.231 | 315 / 608 | 82.5 | 822, inside | 8.52 / 1.49 | 0.066 | 11.4 |
| ff, res high, 1.98 V, 125 C | 0.020 / 0.292 | 0.239 | 297 / 622 | 81.9 | 1034, inside | 6.15 / 1.56 | 0.066 | 8.9 |
| ff, res high, 1.98 V, -40 C | 0.029 / 0.042 | 0.061 | 348 / 526 | 61.5 | 362, inside | 5.19 / 0.038 | 0.007 | 7.6 |
| ss, res low, 1.62 V, 125 C | 0.0023 / 0.135 | 0.193 | 279 / 460 | 66.4 | 605, inside | 13.5 / 1.99 | 0.067 | 18.0 |
| ss, res low, 1.62 V, -40 C | 0.016 / 0.041 | 0.088 | 274 / 399 | 72.3 | 57, outside | 26.4 / 0.029 | 0.005 | 17.8 |

ss devices cold at 1.62 V is the ss_cold corner itself. Monotonic read 255 everywhere and the offset at
most 0.65 mV (no mismatch). Every specification row read there is met, except that the phase margin
could not be read at one point. What stops working, all listed in `signoff/pending`:
- ff devices, 1.62 V, 125 C: the off tree gates leak 47.5 nA into the path and the off ATEST switch 41 nA
  into TN with ATEST at VDD (project rows at 2 nA and 1 nA). An off lvt PMOS there has only about 0.22 V
  of V_SG below zero at the top codes. It shows as 0.17 LSB of DNL at OUT and at ATEST, inside the
  specification's 0.5 LSB. With 1.4 V in, the loop bench reads positive feedback at 10 Hz (-180 deg, 53.5
  dB), so neither margin nor loop gain is printed. Our reading, not yet shown by a run: the guard holds M
  at OUT, and with the series gate leaking, OUT reaches INP through M at some 0.5 % of the source
  resistance; with the main loop opened at INN that inner positive loop has more than unity gain and
  flips the sign of what the bench reads. The closed DAC is met there (sweep above).
- overlap_window misses at ff, 1.62 V, -40 C and at ss, res low, -40 C, as at ss_cold.

## First draft of the nulling-resistor fault

The planted fault that shorts the nulling resistor first drew its strap on metal 2 along the resistor.
LVS then found V1 joined to OUT and the Miller capacitor gone: the strap crossed the OUT body track,
which runs on metal 2 across the resistor. The strap now runs on metal 4 from a via stack at the
resistor's V1 end, LVS matches the patched schematic, and the phase-margin row fails at 31.7 degrees
(ff_hot, 1.4 V, `signoff sim ... loop` on a patched copy).

## Test-mode run slowed by the bench clock's edges

The first test-mode run fed the sequencer its 10 MHz clock from a pulse source through an ADC bridge.
Every clock edge was an analog breakpoint, so the whole DAC on transistors stepped in nanoseconds from
one edge to the next: 110 us of ramp had not finished after 10 minutes at tt. The tester's clock, reset
and TEST now live in Icarus (`benches/testmode_tester.sv` round the sequencer), and only D, STROBE and
TEST leave through d_cosim, through the pin drivers; the same 110 us then took 78 s at tt, and ATEST at
each STROBE read within 0.0001 LSB of the static level at tt and 0.00003 LSB at ss_hot (codes 0 to 8).

## Sequencer bench: an ignored parameter and a masked check

iverilog's `-P` ignores an override whose root name is wrong without a word: the bench's first script
passed `-Ptb.TAU_NS`, and the bench ran at its default time constant. The bench now prints the time
constant it used, and `benches/seq_bench.sh` fails if that differs from what it set. In the same bench,
D_IN at 0xA5 before TEST rose let the two synchroniser clocks charge the model's ATEST toward code 165;
that hid a STROBE in code 0's first hold from the ATEST check (0.5 LSB off instead of 1.2). D_IN is now 1
before TEST rises, so such a STROBE fails both the count and the ATEST check.

## Fitting the model: what went wrong first

- The follower's offset and gain were first read from a DC sweep of its input. ngspice in HSPICE mode
  solves every point afresh with gmin stepping, and the sweep took 60 s a corner. A 256-step staircase
  read at the end of each step, as the sweep bench reads OUT, takes about 5 s and agrees with the DC
  points to within 0.003 LSB.
- The bandwidth was first fitted on the 20 to 80 % rise of a small step. That gave 18 MHz and a model
  that settled twice as fast as the follower, whose fast first rise ends in a slow tail. Bandwidth and
  both slew rates are now fitted so that the model settles to 0.5 LSB when the follower does (a 4 LSB
  step; 0 to 255 and back).
- OpenVAF passes a parameter from the instance line only when it is marked `(* type="instance" *)`;
  unmarked, the 256 tap errors silently kept their defaults. `slew` is a keyword in Verilog-AMS and
  can't name a parameter (slew_rise, slew_fall).
- The string's mismatch run first put 100 strings in one deck, which took 158 s to parse alone; it now
  runs 10 decks of 10 strings at fixed seeds 101 to 110. A seed given after the header's
  `.option seed` was ignored, so each deck puts its own seed ahead of the header.
- The model bench at ff_cold took 18.4 minutes (string deck 458 s, whole-DAC deck 631 s, against about
  4 minutes at tt): the tree needs about 11 Newton iterations a time point there, against 4 at tt.
  Turning KLU off, a 20 ns step limit, rshunt, abstol, maxord and slower code edges did not help; the
  bench's time-out is 45 minutes.

## Tap errors bow at the hot corners

The model bench's tap errors (string, tree and off ATEST switch) bow by up to -0.19 LSB round mid-scale at
ss_hot and ff_hot; the string alone is exact there, so the bow is the tree's leakage into the path. The
model carries it code by code, and its INL over the string's mismatch reads 0.86 LSB at worst at the hot
corners against 0.70 at tt (row model_inl, 1 LSB): the leakage takes most of the INL margin there.

## Planted string fault

The circuit fault that moves a model figure is a slip in the string's generator: the unit from T128 to
T129 typed with l = 3 um instead of 1 um, some 1.9 times the unit's resistance. On a patched copy the
model's DNL over the string's mismatch read 0.973 LSB against 0.110 LSB clean (`signoff sim ...
model_records` at tt); its INL read 0.914 LSB, so the INL row alone would not catch it.

## CI time on this machine

The clean-clone CI run of the commit "Test-mode bench reads split for known-answer cases, ..." took
79 min 55 s of wall time and 518.6 CPU-minutes on 8 cores (`time` around `.ci/run`), against the
30 minutes that the specification aims at. The same benches had taken 125.6 CPU-minutes on an
earlier session's machine; a sweep run at tt takes 309 s here alone on the machine, so most of the
growth is this machine's speed, and about a third is the model, its records, the test-mode run and
the planted string fault, which reruns model_records at the five corners.

- Runs of the whole DAC or of the tree over 256 codes are most of it: the sweep (5 corners and 16
  mismatch samples, some 5 minutes each), the model bench (string deck and whole-DAC deck, 30
  minutes at ff_cold under load), atest, tree, model_records. At ff_cold the tree's code changes
  take about 10 Newton iterations a time point against 3.5 at ff and 27 C; a constant code takes 2
  at both, so the cost is in the transitions. Holding each code 1 us instead of 2 us in the sweep,
  with a 250 ns step limit, saved only 27 % and moved DNL at tt from 0.0006 to 0.18 LSB, so it
  was not taken.
- signoff's ngspice start-up file sets HSPICE compatibility, in which ngspice solves every point
  of a .dc afresh from its operating-point ladder, with gmin stepping at every point on the
  followers (some 800 iterations a point). The overlap and tswitch benches were such sweeps, some
  400 to 700 s a corner. They now ramp their input slowly in a transient, in which each point
  starts from the last: both benches at all five corners take 19 s of wall time on 8 cores, and
  their figures match the sweeps' to 0.1 mV and 0.1 % (`signoff sim ... overlap tswitch`,
  extracted buffer). The tree bench stays a .dc over the codes: its code stimulus is a step
  function of the sweep variable, and in a transient the taps' currents ring (the tree bench's header).
- In that run signoff started the runs in the order of the rows that read them, not in the order
  of the [[bench]] list, so the list's order does not bring the ff_cold runs forward.
- The clean-clone CI run after that change took 86 min 21 s and 504.8 CPU-minutes: the overlap and
  tswitch benches fell from some 93 CPU-minutes to under one, but the ff_cold runs were slower than
  in the run before (model bench 39 minutes against 30, tree bench 30 against 26, model_records 20
  against 14), and the wall time is set by that chain of ff_cold runs and the planted string fault's
  rerun of model_records after the spec group. The model bench's time-out of 45 minutes is close;
  the CI time stays far over the specification's aim, and is an open item.

## Power-down

PD parks the follower, cuts the string and opens the ATEST path (the architecture, Step 4). The
first cut took PARK = TEST or PD from a NOR and an inverter in gs_bias, fed TEST and not PD into
the ATEST switch's break-before-make pair, and cut the string at its foot with 12 NMOS of 5/0.15
between SB and VREFL. The `pd` bench holds PD high at code 255 for two 6 us holds, TEST low and then
high, and averages the currents of VDD, VREFH and ATEST's 0 V source over the last 2 us of each;
then PD falls three times, at codes 0, 128 and 255.

**PARK from gs_bias, not from the follower.** The drawn follower takes one park line and makes its
own complement. Making `TEST or PD` inside it would have added a gate to the signed-off layout; made
in gs_bias, which already cuts the bias lines on the same signal, the follower keeps its devices and
only its park label was renamed (TEST to PARK, `layout/gs_buffer.tcl`).

**VDD current 20 uA at ff_hot.** The first run read 20.1 uA in power-down at ff_hot against the 2 uA
row (0.31 uA at ss_hot, 0.019 uA at tt; `signoff sim ... pd`, extracted buffer). A zero-volt source in
each block's supply put 18.9 uA in the tree, 0.54 uA in gs_atest, 0.42 uA in the follower, 0.24 uA
in gs_bias and 0.22 uA in the foot switch's inverter. In every case it is an off pfet_01v8 at
L = 0.15 um across VDD: at ff, 125 C and 1.98 V the kit's model leaks about 220 nA a micrometre of
width there, against 8 nA at L = 0.18 um, 1.2 nA at 0.2 um and 0.03 nA at 0.25 um (one device of
W = 1 um at V_GS = 0; the NMOS at 0.15 um leaks 0.2 nA). The tree's bit drivers hold about 90 um of
such PMOS off in any state. The plan's hand estimate of 1.5 uA had counted the drivers' widths at a
far lower leakage. We moved the logic PMOS to L = 0.2 um and 1.5 times their width, which keeps
their drive (91 against 135 uA/um at ss, 125 C), in the tree's drivers (`spice/gen_tree.tcl`, P/N
3.75) and in gs_atest, and to L = 0.25 um in the park logic of gs_bias and the string's switch
drivers, where speed does not matter. The follower's own park inverter keeps its PMOS at 0.15 um
(0.22 uA at ff_hot), as the layout is signed off. VDD current in power-down is now 0.47 uA at ff_hot,
of which an operating point in power-down puts 0.41 uA in the follower, 0.05 uA in the tree and
0.03 uA in the rest.
The break-before-make gap at ff_cold reads 7.87 ns (`tedge`, 7.6 ns before), the supply current at
tt 115.08 uA (`supply`), and the settling at ss_hot 337 ns for 0 to 255 and 660 ns for the slowest
step (`settle`), as before.

**VREFH current 57 nA.** Cut at the foot alone, the string floats up to VREFH, and so do the tree's
nodes. The pd bench read 57.3 nA from VREFH at ff_hot and 48.0 nA at ss_hot, against the 10 nA row.
The foot switch hardly leaks (its gate at 0 V sits 0.2 V below its source at VREFL); the current is
the tree's NMOS drain junctions, about 1,400 um² of n+ diffusion on nodes at 1.4 V, some 55 nA to
the substrate at 125 C, and the ATEST switch's series gate from TN. No width of the foot switch
changes that. We cut the string at VREFH as well, with a PMOS of 24 x 10/0.15 between VREFH and the
string's top ST: it has V_SG = 1.4 V from VREFH whatever the supply, 27 ohm at ss, -40 C, which
drops 0.43 mV (0.09 LSB) at the widened string's 16 uA, and in power-down its gate at VDD holds it at
V_SG <= -0.22 V. The string and tree then float down to some 14 mV at ff_hot, where the tree's
junctions hold them (an operating point of the pd deck in power-down), and VREFH takes in 1.77 nA,
the top switch's source junction to its n-well at VDD; the row holds the current's size, either
way. The two drops are an offset and gain error that cancel at mid-scale.

**Foot switch for the widened string.** 12 x 5/0.15 reads 23.4 ohm at ss_hot in an operating point at
16 uA (15.3 ohm at ss_cold, 16.6 at ff_hot): 0.37 mV, 0.08 LSB, inside the 0.1 LSB that the
architecture gives it.

**The start-up bench altered the harness's sources.** It reset the deck for each case and then
turned the fixture's DC sources into ramps with `alter`. The bench now includes the blocks and
`benches/dac_load.inc` (the DAC and its load, which `dac_fixture.inc` now includes after its DC
sources) and ramps its own supplies, references and bias current. Its ten cases are set from lists
in the constants' plot: ngspice does not expand `$&list[$&n]`, so each case first copies its entries
into plain vectors and then calls alterparam with them.

**Where it stands.** At the five corners (`signoff sim ... pd -j 2`, extracted buffer): VDD current in
power-down 0.47 uA at worst (ff_hot), VREFH 1.77 nA (ff_hot), ATEST's source 0.049 nA (ff_hot), and the
wake to within 0.5 LSB 1.37 us at worst (ss_cold, code 255). The start-up bench's ten cases take
1.46 us at worst (ss_cold, PD rising on the major carry) and end 1.61 mV from the ideal at worst
(ff_hot, code 0). The model (`model/gs_dac.va`) parks OUT for TEST or PD, opens the ATEST path and
the string in power-down; a deck of the compiled model read OUT at 0.8 V, then 0 V with 6.9 uA into
ATEST at 0.5 V for TEST, then 0 V with 0.3 pA at ATEST and 1.2 pA at VREFH for PD with TEST high and
with TEST low, then 0.8 V again.

## String sized for INL over mismatch (R15)

The model's records over 100 fixed-seed draws of the string read 0.866 LSB of endpoint INL at
ff_hot (row model_inl, 1 LSB; CI run in the README). The unit was res_high_po_1p41 at L = 1 um,
about 508 ohm at tt with sigma(R) of 2.5 %: in the kit's model (the generic res_high_po that all
fixed-width bins call) the head's mismatch, 6.3 %/sqrt(W), on a 221 ohm head is most of it, and the
body's 2.06 %/sqrt(WL) the rest. A string's INL over mismatch is a Brownian bridge with
sigma_u sqrt(256)/2 at mid-scale, 0.2 LSB at 2.5 %.

The unit is now res_high_po_5p73 at L = 4 um: body 241 ohm and heads 59 ohm at tt, about 300 ohm,
with sigma(R) of 0.62 % (0.43 % of the body, 2.6 % of the heads). The kit's per-bin model of
res_high_po_5p73 under libs.tech/ngspice (56.46 ohm a um of body, 68.05 ohm of contacts, 3.7 %/sqrt(WL)
and 1 %) gives 294 ohm and 0.64 % at the same size; signoff simulates the combined models, whose
fixed-width bins all call the generic res_high_po, and the figures here are those. The string reads 76.6 kOhm at tt
(model_records' rstring_kohm), its mid-scale source resistance about 19 kOhm, and the references
supply 15.7 uA. Figures with the extracted buffer, string and tree schematic:

| run | corner | figure |
|---|---|---|
| `model_records` (model) | tt | model_dnl 0.0278 LSB, model_inl 0.187 LSB (0.70 on the old unit) |
| `model_records` (model) | ff_hot | model_dnl 0.0284 LSB, model_inl 0.282 LSB (0.866 on the old unit) |
| `sweep` | tt | DNL 0.00038 LSB, INL 0.0045 LSB, 255 rising steps |
| `sweep` | ss_hot | DNL 0.0018 LSB, INL 0.108 LSB, 255 rising steps |
| `settle` | tt | 0 to 255 and back 283 ns, worst step 283 ns |
| `settle` | ss_hot | 0 to 255 and back 337 ns, worst step 337 ns (660 ns in the CI run) |

The settle figures also carry the reflected tree below: the major carry 127 to 128 settles in
17 ns at ss_hot (the settle bench's step line), against 581 ns on the binary tree in the design
review's run, R13. model_records ran at tt and ff_hot only; ss_cold, ss_hot and ff_cold
were not run on this string.

The planted string fault (section "Planted string fault" above records its first form) was one
unit at l = 3 um in place of 1 um. On the 4 um unit that slip would be some 0.2 LSB of DNL, inside
the row. It is now the bottom unit XR0, which the generator types on its own line, left with the
old unit's device line (res_high_po_1p41, l = 1 um, about 509 ohm) when the others were widened:
about 1.7 times a unit, so code 1's step is some 1.7 LSB. On a patched copy (`make -B netlists`,
then `signoff sim ... model_records --corner tt`) model_dnl read 0.834 LSB against 0.028 clean;
every one of the 100 draws has its worst step at code 1, from 0.62 to 0.83 LSB (mean 0.70), so the
least of them is past the 0.5 LSB row. model_inl read 0.846 LSB, inside its row. By hand the ratio
of the two units' resistances moves by at most 1.5 % over the corners (the res corners and the
body's temperature coefficient, the heads having none in the kit's model), lowest at ss_hot; the
same patched copy there read model_dnl 0.787 LSB. ss_cold, ff_cold and ff_hot were not run with
the fault.

## Quiet major carry: a Gray-coded, reflected tree (R16)

With level i of the tree selected by bit D_i, the major carry 127 to 128 switches the root onto the
upper half's node, whose path still ends at tap 255 through the lower levels, and the path's nodes
hold codes 255, 191, 159 ... 129. The glitch bench on that tree and the 1.41 um string, before the
power-down ports (extracted buffer, string and tree schematic), read, at 127 to 128, 7.01 nV*s and 15.7 LSB above the band at ss_cold, and 5.59 nV*s and
7.96 LSB at tt; the other carries 2.7 to 5.2 nV*s (rows glitch_impulse 2 nV*s and glitch_peak 4 LSB).

Level i is now selected by the Gray bit G_i = D_i xor D_(i+1), G7 = D7, and the leaves run in Gray
order: leaf p holds the tap whose Gray code is p, which is every odd child mirrored. A unit step
changes one Gray bit, so one level switches, and the node it switches to already reaches the new
tap through the unchanged lower levels. The XORs sit ahead of each bit's driver: complements from two minimum inverters,
then (A and B) or (A' and B') pulling down and (A and B') or (A' and B) pulling up, stacks of two at
twice the minimum width, so the gate drives the driver's front inverter and pass gate as a minimum
inverter would. G7 goes through the same gate with its second input at VSS, so every level's select
has the same delay from its pins. The true and complement chains behind are unchanged.

Before any bench, a DC check (scratch deck, tt: the tree alone, tap k held at 0.2 V + k mV, TN
unloaded, a .dc over the 256 codes) read TN within 0.26 mV of tap k at every code; with the leaves
left in binary order under Gray selects the same check read 254 codes wrong. The sweep at tt then
read 255 rising steps and DNL 0.00038 LSB, and the tree bench at ss_cold (whose leakage figure would
read the whole tap difference at a misrouted code) 26.44 kOhm of path resistance (row tree_ron,
40 kOhm; 26.4 before) and 0.029 nA of leakage (row tree_leak, 2 nA).

Glitch bench (`signoff sim ... glitch`, -j 2, extracted buffer, string and tree schematic), worst of
the six carries:

| corner | impulse (nV*s) | peak (LSB) | worst step for the peak |
|---|---|---|---|
| tt | 0.0034 | 0.039 | 192 to 191 |
| ss_cold | 0.0038 | 0.124 | 128 to 127 |
| ss_hot | 0.00054 | 0.048 | 192 to 191 |
| ff_cold | 0.0057 | 0.043 | 192 to 191 |
| ff_hot | 0.0060 | 0.073 | 192 to 191 |

The five runs took 15.2 CPU-minutes, about 3 minutes each.

At the major carry D_i and D_(i+1) toggle together, and an XOR whose two inputs flip at once glitches
while its input inverters catch up. Scratch copies of the glitch deck that save the tree's inner
nodes read, at 127 to 128:

| corner | G0 to G5 (held low) | G6 (held high) | SEL, SELB | TN above final, below start |
|---|---|---|---|---|
| ff_cold, 1.98 V | up to 0.59 to 0.63 V, about 100 ps above 0.2 V | down to 1.78 V | under 2 mV | 0.54, 0.77 LSB |
| ss_cold, 1.62 V | up to 0.20 to 0.21 V | down to 1.57 V | under 3 mV | 0.44, 0.17 LSB |

The front inverters do not switch at that, so the tree's gates never see the glitch; TN's own
movement is the root gates' charge, and OUT left its band by 0.003 LSB (ff_cold) and 0.006 LSB
(ss_cold) at that step.
The margin rests on the pins switching together, as the bench's equal 1 kOhm drivers do. By hand,
not run: a skew between D_i and D_(i+1) longer than the XOR's own delay, some 100 ps at ff_cold,
puts a pulse about that long on G_i and switches level i for that time, so the code should reach
the pins from one register, as the sequencer's does.

## Keep-alive for the N tail (R20)

At ff, -40 C the N pair's tail starved below the handover: the switch is off there, NTG sat at
0.13 to 0.2 V, and the mirror XMNT carried next to nothing, so SN, the pair's common source and
body, rested where leakage put it (about 1.2 V). Once the switch began to feed NTG, the tail pulled
SN down over many 2 us holds, and the sweep at ff_cold read codes 76 to 83 progressively low (DNL
0.0316 LSB at 83 to 84, extracted buffer), against 0.0023 LSB in the same run with `rshunt = 1e12`,
whose 1 TOhm to ground held SN near its level. It was the circuit, not the integration.

XMKA, a pfet_01v8_lvt of W/L = 1/2 with its gate on VBP, feeds NTG from VDD: 1/25 of the VBP diode,
about 0.1 uA, so the N tail always carries and SN follows the input. In park VBP sits at VDD and
XMKA is off. It is drawn in the P-side park-switch row, with its drain on a fourth track to the NTG
trunk and its gate on a VBP track; DRC (Magic's full rules and KLayout's deck) and LVS (102 devices,
11 ports) pass. The overlap bench's diode replica now takes the switch's current and XMKA's, so the
bench carries a replica of XMKA and compares the switch with the diode less that current.

Figures after the change (extracted buffer, `--samples 0`):

| bench | corner | figure | before | after |
|---|---|---|---|---|
| sweep | ff_cold | dnl_lsb | 0.0316 | 0.00026 |
| sweep, scratch copy with `rshunt = 1e12` | ff_cold | dnl_lsb | 0.0023 | 0.00026 |
| sweep | ff_cold | inl_lsb | | 0.0054 |
| sweep, scratch copy with `rshunt = 1e12` | ff_cold | inl_lsb | | 0.0092 |
| loop (gs_buffer configuration) | ff_hot | pm_deg, worst of 0.2, 0.8, 1.4 V | 63.1 | 62.6 |
| supply | tt | idd_ua | 115.1 | 115.3 |
| overlap | ss_cold | overlap_mv | 56.7 | 94.1 |
| overlap | ss_cold | n_lo_v | 0.707 | 0.669 |

The two sweeps at ff_cold read the same DNL, and their 255 steps, taken from the printed per-code
values of OUT, agree code by code within 0.00021 LSB (at 191 to 192); codes 76 to 84 now step like
their neighbours. Their INL differs by up to 0.0040 LSB as a smooth bow, zero at the ends and
largest near code 144 (18.6 uV), so the shunts load the path a little; the steps show no sign of a
node left to leakage. The overlap's lower edge moved down 38 mV with the N tail's extra 0.1 uA; the
cause of so large a move was not analysed. Row overlap_window still misses at ss_cold: the handover
window there is 208 mV wide. Each sweep took about 8 minutes of one core.
