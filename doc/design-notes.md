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

## CI time: step 4

Measured with `signoff sim signoff/gulch_string.toml BENCH --corner C --samples 0`, one core a run,
user plus system time from `/usr/bin/time -v` around the command (so signoff's own extraction of
the buffer, some 10 s, is in every figure), on this machine while other work loaded it. "Before" is
the commit "Power-down ports on every block" (main at the time), except model_records at ff_cold,
whose before run is of the commit before it (no foot switch); extracted buffer throughout. The sweep
at tt took 148.1 CPU s (DNL 0.00058, INL 0.00432 LSB), unchanged.

| bench | corner | CPU s before | CPU s after | figures before | figures after |
|---|---|---|---|---|---|
| model_records | tt | 143.3 | 49.4 | DNL 0.109921, INL 0.763291 LSB, step 265.315 ns | DNL 0.110125, INL 0.762955 LSB, step 265.315 ns |
| model_records | ff_hot | 144.3 | 45.6 | DNL 0.110373, INL 0.923876 LSB, step 221.71 ns | DNL 0.110608, INL 0.923146 LSB, step 221.71 ns |
| model_records | ff_cold | 426.8 (no foot switch) | 136.7 | DNL 0.112350, INL 0.710957 LSB (no foot switch) | DNL 0.112199, INL 0.778908 LSB |
| model | tt | 270.8 | 190.0 | dev 0.00789 LSB (code 192) | dev 0.00619 LSB (code 178) |
| model | ff_hot | 283.1 | 172.5 | dev 0.159019 LSB (code 0) | dev 0.159019 LSB (code 0) |
| model | ff_cold | 828.7 | 575.5 | dev 0.0284 LSB (code 83) | dev 0.0279 LSB (code 83, see R20 below) |
| tree | tt | 83.8 | 80.2 | R_on 8.53154 kOhm, leak 0.0335628 nA | R_on 8.53100 kOhm, leak 0.0335628 nA |
| tree | ff_cold | 655.8 | 275.2 | R_on 5.19398 kOhm, leak 0.0379209 nA | R_on 5.19353 kOhm, leak 0.0379209 nA |
| sweep | ff_cold | 461.7 | unchanged | DNL 0.03159, INL 0.03029 LSB | - |
| atest | ff_cold | about 421 (wall time, -j 1) | unchanged | INL 0.04519 LSB | - |
| ramp | tt | 136.7 | unchanged | DNL 0.01619 LSB | - |

**Model tap errors from operating points (model_records, model, spectrum).** The string and tree
fit was a 256-code transient of the string, tree and off ATEST switch, each code held 1 us: 338 to
404 s at ff_cold, 118 s at ff_hot, 103 s at tt. It is now 37 operating points of the same circuit (every 8th
code, codes 1, 127, 129, 254 and 255): each gives all 256 taps under the tree's load and TN, and
code k takes its tap from the nearest point and the path's drop TN - tap (the tree's leakage)
interpolated between the points on either side (`tap_errors` in benches/model_figures.tcl, case
model_tap_errors). At ff_hot, where the leakage bows the tap errors by 0.17 LSB, all 256 codes
solved as operating points read within 0.0049 LSB of the 37-point interpolation and within 0.0043
LSB of the transient (whose codes were not quite settled after the major carries: 0.0028 LSB off at
code 128 at tt); every 16th code alone read within 0.011 LSB, every 4th within 0.0018. The figures
move as in the table, by at most 0.0007 LSB. The records' string deck now takes 15 s at tt and 109 s
at ff_cold, where each operating point of the string and tree costs some 540 Newton iterations
(the direct solve fails there and gmin stepping follows; `itl1 = 1000` made it 1,440, rshunt did not
help). The planted string fault reruns model_records at five corners after the spec group: about
2.3 minutes at ff_cold instead of 7 on this machine. The model bench's whole-DAC deck (457 s at
ff_cold) is unchanged: the comparison over 256 codes on transistors stays.

The model decks no longer write their own .spiceinit: they run with signoff's start-up settings
(SPICE_USERINIT_DIR), and the transient decks set `nobreak` in their .control.

**Tree bench.** The two .dc sweeps over the codes (TN at the tap, then 1 mV above it) solved each
code twice from scratch. One transfer-function analysis a code (`tf i(vtn) vtn`) solves the point
once; the sources' currents of that point (`@vtk[i]`) give the leakage as before and the input
resistance at TN gives the path resistance, small-signal instead of a 1 mV chord (0.006 % lower at tt,
0.009 % at ff_cold). At ff_cold the cost halves (263 Newton iterations a point); at tt each analysis
reorders the matrix again (36 s of 75 s), which eats the saving. A transient over the codes with
Gear and 2 us holds read the same figures (to 0.0003 %), but cost 3 times the .dc at tt and 0.8 times
at ff_cold, so it was not taken. Ordering the codes as a Gray code changed nothing: every point is
solved afresh (34,443 iterations for 64 points either way).

**Whole-DAC transients (sweep, atest, ramp).** Not changed. On a 16 us piece of the sweep (seven code
changes), the ff_cold cost is the temperature: at ff and -40 C the transient took 695 Newton
iterations, at ff and 0 C 492, at 27 C 297. reltol 1e-2, abstol 1e-9, vntol 1e-5, gmin 1e-9 and itl4
10 or 20 did not lower it (the same or more); the points during each code edge take many iterations
each, not rejected steps. A 200 ns step limit instead of 100 ns saved 17 % of the iterations at tt
and cost 11 % more at ff_cold (400 ns: 25 % and 10 %), with the figures unproven, so it was not
taken. The Gray-coded reflected tree switches one level a unit step instead of two on average, and
the leaf level (128 gates on D0) half as often, so we expect its code changes at ff_cold to cost
about half; that is to be measured when it is merged.

**Scheduling.** signoff starts the runs of `signoff run` in the order of the rows, the locked rows of
the specification first and the project's after them, each row's points corner by corner in the
[[corner]] order (tt, ss_cold, ss_hot, ff_cold, ff_hot) and then its samples; a run shared by two
rows starts with the first. `-j N` runs N at once, each on one core (a `signoff sim` of ten benches
at ff_cold with -j 1 started settle, loop, atest, supply ... in row order, not in the order given on
the command line). The [[bench]] list's order counts for nothing, and the configuration cannot
bring the ff_cold runs forward: only the rows' order could, and the locked rows come first. The
long runs are therefore made shorter instead. The model bench at ff_cold starts after the 21
sweeps and 32 offset samples.

**Time-outs.** Each bench's `minutes` is at least 1.5 times its longest run on a machine twice as
slow as this one, that is 3 times the longest run measured here: model 9.6 minutes (ff_cold, 30),
model_records 2.3 (10), sweep 7.7 (25), atest 7.0 (25), tree 4.6 (15), ramp 2.3 at tt (10), and
testmode 40 minutes for `make testmode-ramp` (120; 2.4 minutes at ff_cold in CI). A `signoff sim` of
settle, loop, atest, supply, overlap, startup, transfer, tswitch, tedge and testmode at ff_cold with
-j 1 (13.7 minutes, 823 CPU s) took under 1.5 minutes a run apart from atest and testmode, and one
of psrr, noise, peaking (three inputs) and spectrum at ff_cold (297 CPU s for the six runs, spectrum
2.2 minutes of it, mostly the model's fit) and of spectrum_check at tt (72 s) under 2.5 minutes a run,
so those benches keep the default of 30 minutes. In the tt runs of the model bench its dac deck
moved its worst deviation from code 192 (0.00789 LSB) to code 178 (0.00619 LSB): the transient fit
had left the tap errors of the major carries unsettled.

## The N pair's common source floats at ff_cold (R20, open)

The sweep at ff_cold read codes 76 to 83 progressively low, by up to 0.028 LSB, and back at 84 (DNL
0.0316 LSB at 83 to 84, sweep at ff_cold, extracted buffer); with `rshunt = 1e12` the same run read
0.0023 LSB. The model bench's worst |model - transistors| at ff_cold is at the same code (0.0279 LSB at
code 83). We saved the follower's inner nodes in the sweep's first 92 codes at ff_cold (scratch
deck of the sweep, extracted buffer). Below the N pair's turn-on the handover switch is off and NTG
sits at 0.13 to 0.2 V, so the N tail carries next to nothing at -40 C; SN, the N pair's common source
and body, then rests where the pair's leakage from the folding nodes (1.74 V) meets that starved
tail: 1.21 to 1.23 V at codes 66 to 72, far above the input. As SP rises the switch starts to feed
NTG (0.22 to 0.29 V at codes 73 to 83) and the tail's few nanoamperes pull SN down through 0.84 V
over 20 us, one hold after another (1.228 V at code 72, 0.392 V at 83); only at code 84 does SN reach
its level below the input (0.313 V), and OUT reads low while it slews. With rshunt the 1 TOhm to
ground holds SN at 0.36 to 0.39 V, so it arrives by code 77. It is the circuit, not the integration:
the level SN rests on is set by leakage and depends on how long the pair has been off.

A fix, tried in a scratch copy of the extracted buffer only: a keep-alive current into NTG, a PMOS of
W/L = 1/2 on VBP from VDD (1/25 of the VBP diode, about 0.1 uA), so the N tail never starves and SN
follows the input (0.18 V at code 66 to 0.28 V at 91). The sweep's first 92 codes at ff_cold then read
a worst |DNL| of 0.0002 LSB with and without rshunt, and the steps of the two runs agree within 0.0001
LSB (without the keep-alive: 0.0315 against 0.0023 LSB, steps apart by up to 0.0314 LSB). The
keep-alive parks with VBP at VDD. The follower and its layout belong to the lead's part, so the change
is reported there and R20 stays open until the full sweep at ff_cold with and without rshunt agrees
within 0.002 LSB on the changed circuit.

The startup bench's end_error_mv read 0.321 mV at ff_cold in that run, and signoff took it for a
figure without its unit prefix and left row startup_level unmeasured; the bench now lists it in
`as_printed`.
