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
  specification's 0.5 LSB. Since R18 (Leakage at the hot crossing, below, Gray-coded tree) the tree reads
  7.34 nA there and the ATEST switch 0.885 nA. With 1.4 V in, the loop bench reads positive feedback at 10 Hz (-180 deg, 53.5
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
the pins from one register, as the sequencer's does. The glitch bench now reads it (Data-bit skew at
the major carry, below): 0.2 ns of skew leaves the carry quiet at every corner, 0.3 ns does not at
ff_cold.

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

**The clean-clone run after step 4.** `.ci/run` on a clean clone of the commit "Pending:
closed_margin's figure with the keep-alive" took 40 min 44 s and 272.5 CPU-minutes on 8 cores, with
the two configurations side by side in `make test` (README, CI time). Within the run, from the run
folders' times under the load of eight runs at once: sweep 90 minutes over its 21 runs, model 30,
tree 22, atest 18, startup 13, peaking 12, model_records 12, testmode 11, spectrum 10, glitch 8, the
rest under 6 each. Two things moved after the measurements above. The glitch bench was new; at a 2
ns step limit it took some 3 minutes a corner, at 5 ns 1.4 (its header gives the figures' change).
The tree's PMOS were lengthened against the hot crossing's leakage (R18), and at the cold corners
each operating point of the string and tree now needs gmin stepping over more iterations: the
model's string fit took 262 s at ff_cold (109 s before), 108 s at ss_cold and 126 s at ss_hot, in
each of model, model_records and spectrum, and the tree bench at ff_cold passed its 15-minute
time-out (now 55). `.option noopiter`, which skips the direct Newton solve that fails there, saved
13 % on six codes of the tree bench at ff_cold and was not taken. The wall time meets this step's 45
minutes; the CPU time does not meet 200 CPU-minutes, and ci-time stays on the pending list.

## The N pair's common source floats at ff_cold (R20)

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
was reported there; it is now in the follower and its layout (next section but several, "Keep-alive for
the N tail (R20)").

The startup bench's end_error_mv read 0.321 mV at ff_cold in that run, and signoff took it for a
figure without its unit prefix and left row startup_level unmeasured; the bench now lists it in
`as_printed`.

## Supply rejection, output resistance and noise

The `psrr` bench puts 1 V of small signal on VDD and then 1 A into OUT, each from the operating point
at code 128 with OUT's 5 pF and 50 kOhm; the `noise` bench runs .noise at the same point, without KLU.
Both refuse to print when OUT's operating point sits more than 12 mV off the code's level, as a
failed operating point would leave it. First runs on the commit "PSRR and output-resistance bench
..." (string of 1.41 um units, binary tree, extracted buffer, five corners): PSRR 57.3 to 59.6 dB at
10 Hz, 42.2 to 46.1 dB at 10 kHz, 6.4 to 8.5 dB at 1 MHz; output resistance 1.16 to 2.48 ohm at 10 Hz;
noise 55.6 to 79.4 uV rms from 10 Hz to 1 MHz.

- The kit's poly resistors make no noise in ngspice. res_high_po is a subcircuit of behavioural
  resistors (`r = {expression}`), which .noise treats as silent: one 5.73 um unit of about 300 ohm fed
  from 1 GOhm reads 0.0012 nV/sqrt(Hz) at its node, the feed's own noise, against 2.2 nV/sqrt(Hz) for
  its thermal noise (case noise_kit_poly_silent). The noise bench therefore ties RNOISE from tap 128 to
  a copy of that tap's voltage, so that it carries no signal current and adds only 4kT/R of noise
  current, with R the string's source resistance there (R_string * 128 * 128 / 256^2, from the
  measured reference current). The follower's nulling resistor and the VSW divider stay silent, and
  the figures say so. At tt the stand-in adds 23 nV/sqrt(Hz) at the tap; the follower's flicker noise
  dominates below 10 kHz.
- The first decks computed figures in one plot from vectors made in another: ngspice keeps a `let`
  vector in the plot that was current, so the operating point's OUT and the supply sweep's gains were
  not there when the last plot was read. The measurements now take the plots' names in variables
  and carry scalars between plots in variables.

## Closed-loop margin of the follower (R18)

The loop bench opens the loop and cannot read a margin at the hot crossing (ff, 1.62 V, 125 C, 1.4 V
in), where it reads positive feedback through the leaking ATEST switch. The `peaking` bench keeps the
loop closed: a small signal on both references moves the selected tap, and v(out)/v(tn) is the
follower's closed-loop answer at its own input, whatever drives TN. Where its phase first reaches -90
degrees a second-order loop has |H| = 1/(2 zeta); that zeta is printed as the margin of such a loop,
and a transient kick of 20 fC into OUT must die away, since an AC answer cannot show an unstable loop.
At the hot crossing it reads 66.5 degrees at 1.4 V in and no peaking, and the kick dies away
(`signoff sim signoff/crossings/crossings.toml peaking --corner ff_hot_low_supply`, schematic buffer):
the closed follower is stable there.

At the five corners (extracted buffer, commit "Closed-loop peaking bench ...") it reads 53.5 to 82.3
degrees, except ss_cold with 1.4 V in: 49.1 degrees with 0.93 dB of peaking, where the loop bench reads
a phase margin of 81.7 degrees. The open loop there falls slowly through 0 dB near 17 MHz and its phase
then drops steeply, through -180 degrees near 42 MHz with |T| at -8.5 dB (5 pF alone) and -7 dB (with 50
kOhm): a gain margin of 7 to 9 dB, which the phase margin does not show. The kick's ringing after it
decays by about a factor of five each 30 ns period. It is stable, with less margin than the phase
margin suggests. The row closed_margin is a stretch row, missed there and listed in signoff/pending;
more gain margin needs a change of the drawn follower's second pole (output stage or folding nodes),
which is left for the follower's next layout.

## Spectrum of a coherent sine

The `spectrum` bench fits the model at the corner and plays a full-scale sine of 1024 samples and 31
periods at 1 MHz updates into it, OUT read 20 ns before each update; `spectrum_check` plays 64 samples
and 5 periods into the whole DAC on transistors and into the model side by side at tt. A plain DFT of
the samples gives SNDR and SFDR (benches/spectrum_figures.tcl, cases spectrum_*).

- The first record started at mid-scale. At the operating point the model's follower node starts at
  0 V against a target of 0.8 V, where its tanh charging law is flat, and the first Newton step hit a
  singular matrix (a warning that fails the deck). The sine now starts at code 0 (a -cos phase), the
  same spectrum.
- An ngspice `print` of a vector made in the transient plot prints the time scale beside it; the
  samples are copied into a plot of their own before they are printed.
- First runs at tt (commit "Spectrum of a coherent full-scale sine ..."): the model's record read
  49.96 dB SNDR and 65.8 dB SFDR, an ideal 8-bit sine reads 49.96 dB, and the 64-sample records read
  48.146 dB on transistors and 48.151 dB on the model.

## Leakage at the hot crossing (R18)

At ff devices, 1.62 V, 125 C (the crossing `ff_hot_low_supply` of `make crossings`) an off lvt PMOS whose
source sits at a top tap has V_SG = 1.4 V - 1.62 V = -0.22 V and nothing more to stay off; the supply is
the highest voltage on the chip, so its gate cannot be driven further. Both the tree and the ATEST switch
leak through such devices. Before any change, `signoff sim signoff/crossings/crossings.toml tree` and
`tswitch --corner ff_hot_low_supply --samples 0` read 75.6 nA into the tree's path (schematic; the binary
tree before R16 read 47.5 nA, and the reflected order puts the off sibling of level i up to
2^(i+1) - 1 LSB away) and 41.1 nA into TN from the ATEST switch with ATEST at VDD (1.03 nA with ATEST at 0 V),
against the project rows tree_leak (2 nA) and tswitch_leak (1 nA).

### What the devices allow

Scratch sweeps of single devices (W = 8 um, the kit's continuous models):

| PMOS | leakage at ff, 125 C, 1.62 V, V_SG = -0.22 V, V_DS = 0.6 V (nA/um) | conductance at 0.9 V, ss, -40 C, 1.62 V (uS/um) |
|---|---|---|
| lvt, L = 0.35 um | 2.48 | 39.8 |
| lvt, L = 0.45 um | 0.317 | 19.9 |
| lvt, L = 0.5 um | 0.163 | 15.2 |
| lvt, L = 0.6 um | 0.069 | 10.4 |
| lvt, L = 0.7 um | 0.039 | 8.0 |
| lvt, L = 0.8 um | 0.027 | 6.6 |
| lvt, L = 1 um | 0.016 | 5.1 |
| regular Vt, L = 0.35 um | 0.008 | (see below) |

Regular Vt is out: beside the tree's lvt NMOS (8/0.15) a regular-Vt PMOS 8/0.35 leaves a gap at ss_cold
where neither conducts, 419 kOhm at 1.0 V (50 kOhm at L = 0.15 um), against 2.7 kOhm for the lvt PMOS.
The lever left is length, paid for in width to hold the drive where the NMOS fades (0.85 to 0.95 V).

### The tree

Levels 0 and 1 have 1 and 3 LSB across their off gates at the top code and leak little; levels 2 to 7
have 33 mV to 1.2 V, the full subthreshold current. Variants were typed by a scratch copy of the
generator and run on scratch copies of the tree bench (schematic, codes 240 to 255 at the crossing for
the leakage, 130 to 175 at ss_cold for the path resistance; both worsts fall inside these ranges):

| variant: PMOS W/L by level | leakage, crossing (nA) | R_on, ss_cold (kOhm) |
|---|---|---|
| as built: 6/0.35 (0 to 3), 8/0.35 (4 to 7) | 75.6 | 26.44 |
| levels 0, 1 at 6/1 only (their share) | 74.2 | 57.5 |
| levels 3 to 7 at 16/0.6 | 9.34 | 35.2 |
| level 2 at 12/0.6, levels 3 to 7 at 16/0.6 (chosen) | 7.34 | 37.6 |
| level 2 at 12/0.6, levels 3 to 7 at 20/0.7 | 6.10 | 38.3 |
| level 2 at 12/0.6, levels 3 to 7 at 24/0.8 | 5.45 | 38.4 |
| every level at L = 0.5 um, widths 8, 8, 10, 10, 12, 12, 12, 12 | 9.31 | 42.7 |

The remaining few nanoamperes are levels 0 and 1 (about 1.4 nA), the root's off NMOS (V_GS = -0.2 V
from the 0.2 V side) and the junctions of the wider devices, so longer PMOS alone gain less and less:
from 7.34 to 5.45 nA costs 1.5 times the PMOS gate area of levels 3 to 7 and brings the path resistance
to within 4 % of its 40 kOhm row. Levels 0 and 1 at longer L cost the path resistance most (their
widths are small, and 128 and 64 gates a line make widening dear). We keep the chosen variant: level 2
at 12/0.6, levels 3 to 7 at 16/0.6, NMOS, bit drivers and XORs unchanged. The upper levels' lines carry
more gate: the P gate area on a level-3 line grows from 16 x 6 x 0.35 to 16 x 16 x 0.6 um^2, with the
drivers left as they were; glitch and settling below are run on this circuit.

### The ATEST switch

With TEST low and ATEST held at VDD, the series gate at ATEST has V_SG = 0, and what it leaks the guard
(0.42/0.5 NMOS and 0.42/0.35 PMOS) must carry to OUT: a scratch copy of the tswitch bench read M at
1.4485 V with TN and OUT at 1.400 V, so the series gate at TN had 48 mV across it at V_SG = -0.17 V and
passed the 41 nA. Both gates must change: the one at ATEST to hold M at OUT, the one at TN for its own
V_SG. Scratch copies of the tswitch bench at the crossing (leakage) and at ss_cold (resistance), with
the series NMOS unchanged (8 um at TN, 12 um at ATEST):

| series PMOS at TN / at ATEST | leakage, crossing (nA) | R_on, ss_cold (kOhm) |
|---|---|---|
| 16/0.35 / 24/0.35 (as built) | 41.1 | 2.82 |
| 16/0.5 / 24/0.35 | 5.56 | not run |
| 16/0.35 / 24/0.5 | 4.29 | not run |
| 24/0.5 / 36/0.5 | 1.35 | 4.65 |
| 32/0.5 / 48/0.5 | 2.63 | 3.85 |
| 32/0.6 / 48/0.6 | 0.58 | 5.11 |
| 24/0.5 / 64/0.7 | 0.74 | 4.85 |
| 28/0.5 / 64/0.7 (chosen) | 0.88 | 4.54 |
| 32/0.5 / 64/0.7 | 1.02 | 4.35 |
| 32/0.5 / 72/0.8 | 0.81 | 4.46 |
| 32/0.5 / 96/1 | 0.68 | 4.48 |

The chosen pair holds M 9 mV above OUT at the crossing. It meets tswitch_leak with 12 % to spare and
tswitch_ron with 9 %; the rows pull against each other, so a wider gate at TN buys resistance with
leakage. SERB now drives 92 um of PMOS gate at L = 0.5 and 0.7 um (about 0.5 pF) from the unchanged
series driver; the tedge bench still reads the break-before-make gap (below).

### Runs on the final circuit

All `signoff sim ... --samples 0`, 2026-12-25. Tree: schematic. tswitch and tedge: `signoff/gulch_string.toml`
with the buffer extracted (the switch itself schematic); at the crossing, `signoff/crossings/crossings.toml`
with the buffer a schematic. Before is the commit "pd bench: the supply current in power-down is read as
printed"; tedge before is the CI run of the datasheet.

| bench, corner | R_on before | R_on after | leakage before | leakage after |
|---|---|---|---|---|
| tree, tt | 8.53 kOhm | 7.99 kOhm | 0.034 nA | 0.058 nA |
| tree, ss_cold | 26.44 kOhm | 37.61 kOhm | 0.029 nA | 0.051 nA |
| tree, ss_hot | 13.55 kOhm | 13.00 kOhm | 2.29 nA | 1.39 nA |
| tree, ff_cold | timed out | not run | timed out | not run |
| tree, ff_hot | 6.15 kOhm | 5.53 kOhm | 1.83 nA | 1.61 nA |
| tree, ff_hot_low_supply | 8.85 kOhm | 8.26 kOhm | 75.6 nA | 7.34 nA |
| tswitch, tt | 0.837 kOhm | 0.751 kOhm | 0.0060 nA | 0.0108 nA |
| tswitch, ss_cold | 2.818 kOhm | 4.556 kOhm | 0.0053 nA | 0.0095 nA |
| tswitch, ss_hot | 1.356 kOhm | 1.247 kOhm | 0.0671 nA | 0.0481 nA |
| tswitch, ff_cold | 0.500 kOhm | 0.416 kOhm | 0.0067 nA | 0.0121 nA |
| tswitch, ff_hot | 0.590 kOhm | 0.490 kOhm | 0.0658 nA | 0.0454 nA |
| tswitch, ff_hot_low_supply | 0.860 kOhm | 0.758 kOhm | 41.13 nA (1.03 at ATEST = 0 V) | 0.885 nA (0.072 at ATEST = 0 V) |

tedge (break-before-make gap, extracted buffer): 7.745 ns at ff_cold to 18.60 ns at ss_hot after, 7.625
to 17.98 ns before (row tedge_bbm, 1 ns).

The tree's run at ff_cold did not finish: before the change ngspice had not finished its two
256-point sweeps after 30 minutes, signoff's time-out for the bench, with gmin stepping at nearly every
point (about 450 of the 512 done); the run after the change went at the same rate and was stopped at
13 minutes (about 180 points) to free its core. Nothing here shows the ff_cold figures on the new
tree; the time-out belongs to the CI-time item, whose runs give this bench 30 minutes times their
patience.

Once each on the final circuit (extracted buffer; string, tree, bias and switch schematic):

| bench, corner | figure after | before | row |
|---|---|---|---|
| settle, ss_hot | 336.8 ns settling, worst step 348.9 ns | 337 ns (R15's run) | settling, settling_steps: 1000 ns |
| glitch, ss_cold | 0.0024 nV*s, 0.086 LSB | 0.0038 nV*s, 0.124 LSB (R16's runs) | glitch_impulse 2 nV*s, glitch_peak 4 LSB |
| glitch, ff_cold | 0.0060 nV*s, 0.093 LSB | 0.0057 nV*s, 0.043 LSB (R16's runs) | as above |
| atest, ss_hot | INL 0.151 LSB, DNL 0.0028 LSB, 255 rising steps | 0.25 LSB | atest_inl 0.5 LSB |

The heavier upper-level lines and wider nodes cost 12 ns on the worst settling step and raise the
glitch peak at ff_cold, all far inside their rows; the ATEST INL at ss_hot fell, the path leaking less
into TN there. CPU time: tree at four corners 7.6 minutes, at the crossing 1.9 minutes; atest 2.9,
each glitch run some 3.2, settle 0.8, tedge at five corners 2.4 minutes.

What is still open: tree_leak at the crossing, 7.34 nA against 2 nA (listed in `signoff/pending` under
crossings). By a hand model fitted to the device sweeps above (not run on the tree), meeting it would
take PMOS at L = 0.8 um or more and 20 to 24 um wide in every level from 2 up, and longer ones in levels
0 and 1, some 6 to 7 times today's PMOS gate area on lines whose drivers were sized for the present
load, with the path resistance at its 40 kOhm row. The ff_hot corner, where no PMOS is short of V_SG,
still reads 1.61 nA; our reading, not resolved by code in a run, is that the off NMOS at the bottom
codes (V_GS = -0.2 V) and the junctions set it, and they would stay at the crossing. A tree whose
upper half passes PMOS only, or select lines driven above VDD, would change the block's architecture
and is not taken here.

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

## Tree rows at 16 codes (R29)

The tree bench solved 256 operating points, one `tf` a code; at ff_cold the direct Newton solve
fails and gmin stepping follows at nearly every point, so its ff_cold run took 36 minutes of one
core here and ended CI's run. The rows tree_ron and tree_leak now read 16 codes, chosen where the
256-code record peaks at the five corners. The record stays outside CI: `make tree-record` runs
its own bench entry, tree_record (`benches/tree_record.sp`), which no row reads, so `signoff run`
leaves it out. Both decks include one fixture with the 256 tap sources (`benches/tree_fixture.inc`)
and one measurement (`benches/tree_measure.inc`), which now reads the codes of a vector set by the
deck, echoes each code's figures on a line of its own and names the codes of both worsts (cases
tree_codes_subset, tree_codes_reversed, tree_no_codes, tree_code_not_tap).

**The record.** The deck as it was (commit "README: make test runs the configurations side by side; the
datasheet-table target", with one scratch line echoing each code's figures), `signoff sim
signoff/gulch_string.toml tree --corner C --samples 0 -j 1`, schematic tree, at each corner:

- The path resistance has one hump where the NMOS hand over to the PMOS, and its peak moves with
  the corner: code 147 at ss_cold (narrow: 35.79 kOhm at 143, 31.65 at 155), 165 at ss_hot, 199 at
  tt, 238 at ff_cold, and at ff_hot it still rises at 255.
- The leakage is largest at code 0 at the cold corners and at tt (some 0.06 nA, falling over the
  codes), and at the top taps at the hot corners (255, with smaller local peaks at codes of the form
  4k + 3: 251, 247, 243 and down to 127 and 63).

**The codes.** 0, 127, 128, 136, 143, 147, 151, 155, 165, 175, 199, 238, 247, 251, 254, 255: both
ends, mid-rail and the major carry, the hump every 4 to 8 codes round the narrow ss_cold peak and
at the other corners' peaks, and the top taps for the leakage.

**The figures.** Record as above; 16-code bench at commit "Tree bench: path resistance and leakage
at 16 codes where the 256-code record peaks at the five corners; ...", `signoff sim
signoff/gulch_string.toml tree --corner C --samples 0 -j 1`. Both schematic. CPU seconds are user
plus system from `/usr/bin/time -v` around each command, one run at a time on this machine while
other work loaded it (load 6 to 9 on 8 cores).

| corner | R_on, 256 codes (code) | R_on, 16 codes | leakage, 256 codes (code) | leakage, 16 codes | CPU s, 256 codes | CPU s, 16 codes |
|---|---|---|---|---|---|---|
| tt | 7.9868 kOhm (199) | 7.9868 kOhm | 0.057682 nA (0) | 0.057682 nA | 184.6 | 15.6 |
| ss_cold | 37.622 kOhm (147) | 37.622 kOhm | 0.05058 nA (0) | 0.05058 nA | 173.7 | 18.3 |
| ss_hot | 13.002 kOhm (165) | 13.002 kOhm | 1.3936 nA (255) | 1.3936 nA | 170.4 | 20.1 |
| ff_cold | 4.5614 kOhm (238) | 4.5614 kOhm | 0.064625 nA (0) | 0.064625 nA | 2150.7 | 120.2 |
| ff_hot | 5.5266 kOhm (255) | 5.5266 kOhm | 1.6067 nA (255) | 1.6067 nA | 166.1 | 12.4 |

The 16-code bench reads each corner's 256-code worst of both figures exactly; each code's figures
agree with the record's to the last printed digit (every point is solved afresh, whatever the
order). The five corners take 187 CPU seconds instead of 2,846; ff_cold is still the longest, at
some 7.5 s a code. The next code of the set reads at most 4.9 % under the peak (ss_cold, 143) and
within 3 % at the other corners (ss_hot 175, ff_cold 247, ff_hot 254), so a peak that moves a few
codes costs the row little; tt's broad hump has no second code near 199
(238 reads 6.27 kOhm, 175 reads 5.99). The crossings of `make crossings` use the same bench and
now read these 16 codes; they were not run again here.

`make tree-record TREE_RECORD_JOBS=1` at the same commit read the same figures at every code of
every corner as the record above (to the last printed digit), in 40 min 1 s of wall time and
2,401.7 CPU seconds for the five corners; with `-j 1` signoff ran two corners at a time on one core.

**Time-outs.** The tree bench's 2.0 minutes at ff_cold alone set its 7 minutes (three times,
rounded up), since replaced by three times its longest run in CI (CI time: step 5); the record's
35.9 minutes at ff_cold (the deck as it was, above) set tree_record's 108.

**The model's string fit at the cold corners.** The same cold operating points cost the model's
fit of the string and tree (`fit_string`, 37 operating points of string, tree and off ATEST switch):
at ff_cold each needs gmin stepping. Tried on a scratch copy of its deck from a model_records run
at ff_cold (the fit's header and netlist, six of its codes: 0, 64, 127, 128, 200, 255), one
ngspice at a time, iterations from ngspice's `rusage all` (CPU seconds under the shifting load
varied by a quarter between runs of the same iterations, so the iterations are the measure):

| deck options | iterations, 6 points | CPU s | kept |
|---|---|---|---|
| gminfactor=3 (as it was) | 5,396 | 101.6 | |
| gminfactor=2 | 4,924 | 51.9 | yes |
| gminfactor=10 | 6,149 | 93.3 | no |
| gminfactor=3, itl1=20 | 5,396 (the limit did not act) | 79.0 | no |
| gminfactor=3, noopiter | 4,790 | 78.6 | no |
| gminfactor=2, noopiter | 4,318 | 65.0 | no |
| gminfactor=1.5, noopiter | 4,264 | 70.2 | no |
| gminfactor=3, noopiter, itl2=100 | 4,788 | 64.6 | no |
| gminfactor=10, noopiter, itl2=200 | 9,944 | 131.8 | no |
| gminfactor=3, nodesets on the 256 taps at their ideal voltages | 5,408, gmin stepping at every point still | 247.9 | no |
| gminfactor=3, klu | first point not solved in 10 minutes, stopped | | no |
| no gmin or source stepping | ngspice falls back to its transient operating point | 21.0 (one point) | no |

Every variant that converged gave the same taps and TN as the deck as it was, within 0.0001 uV.
The direct Newton solve fails after some 100 iterations and gmin stepping takes some 700 more a
point, in steps of 1.5 to 3 alike (each step needs a dozen iterations or more); KLU and nodesets
on the taps do not help, and stepping to the ngspice transient operating point is the hazard of
the tool notes. noopiter would save another 10 %, but at tt and ff_hot the direct solve converges
(the tt fit has no gmin stepping), and there it would put gmin stepping on every point; it was not
taken. The fit now steps gmin by 2. Runs of `signoff sim signoff/gulch_string.toml model_records
--corner C --samples 0 -j 1` (schematic string, tree and switch, extracted buffer; before: the
model bench as at commit "README: make test runs the configurations side by side; the
datasheet-table target"; after: the commit that adds this note):

| corner | CPU s before | CPU s after | string deck before / after | dnl_lsb, inl_lsb, tap_error_lsb before and after | tap errors, largest change |
|---|---|---|---|---|---|
| ff_cold | 510.0 | 416.1 | 451.3 s / 365.7 s | 0.028084, 0.17281, 0.083717 | 1e-7 LSB |
| tt | 89.4 | 91.7 | 46.4 s / 47.8 s | 0.027302, 0.16885, 0.073171 | 0 |

The figures are unchanged. The ff_cold saving measured here (19 %) is more than the 9 % fewer
iterations, which is what to expect under the same load. At ss_cold, after the change only, 25 of
the 37 points needed gmin stepping (model_records 248.0 CPU s, its string deck 199.0 s; dnl_lsb
0.027537, inl_lsb 0.17045). Not run: ss_cold before the change, ss_hot (whose fit of 126 s in CI
suggests gmin stepping there too), the model and spectrum benches, and the
planted string fault's rerun; they run the same deck. The fit's 37 points stay: fewer points move
the tap errors at the hot corners beyond 0.002 LSB (CI time: step 4).

## Gain margin of the follower (R22)

The phase margin row read 81.4 degrees at ss_cold with 1.4 V in while the closed follower there
read as a 48-degree loop: the open loop's phase drops steeply past unity gain, and nothing read the
gain margin. The loop bench now prints gm_db, -|T| in dB where T's phase first falls through -180
degrees, the worse of 5 pF alone and 5 pF with 50 kOhm, and the project's stretch row gain_margin
asks for 10 dB at each input. The phase is read with `cph`, continuous from about 0 degrees at 10 Hz.

A loop whose phase stays above -180 degrees up to the sweep's top (1 GHz) has no crossing to read.
Printing nothing there would fail a loop that is better than any crossing, and printing a large
constant would claim what the sweep did not see, so the bench prints the loop's attenuation at 1 GHz,
which bounds the margin from below as long as |T| keeps falling beyond the sweep, and its log says
"gain margin at least". Where |T| at the top is not below 0 dB and falling (a resonance above the
sweep, say), nothing bounds the margin and gm_db is not printed, so the row fails as a missing figure
does; the phase margin and gain are printed as before. Cases: loop_gain_margin (three poles, 9.544
dB, the 50 kOhm run the worse), loop_gain_margin_open (20.001 dB from the open run), loop_load_gain
(two poles, no crossing below 1 GHz: at least 76.479 dB), loop_gain_rising (a resonance at 1.5 GHz:
no gm_db), and the earlier cases with no 0 dB crossing or positive feedback print no gm_db either.

`signoff sim signoff/gulch_string.toml loop supply --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0 -j 2` on the commit "Glitch, loop and supply benches: data-bit skew, gain margin and
test-mode current (work in progress)", extracted buffer. Gain margin in dB, 5 pF with 50 kOhm / 5 pF
alone, and the frequency of the -180-degree crossing with 50 kOhm:

| corner | 0.2 V in | 0.8 V in | 1.4 V in |
|---|---|---|---|
| tt | 19.9 / 20.6, 54.8 MHz | 13.4 / 15.5, 49.7 MHz | 9.91 / 12.1, 44.8 MHz |
| ss_cold | 17.5 / 18.1, 59.9 MHz | 11.1 / 12.7, 49.2 MHz | 7.82 / 9.88, 48.1 MHz |
| ss_hot | 19.2 / 20.0, 45.8 MHz | 13.5 / 15.5, 39.5 MHz | 11.3 / 13.7, 37.4 MHz |
| ff_cold | 19.5 / 20.2, 64.7 MHz | 14.2 / 16.2, 60.9 MHz | 8.97 / 10.9, 52.3 MHz |
| ff_hot | 22.9 / 23.6, 44.9 MHz | 16.6 / 18.8, 46.1 MHz | 12.4 / 14.3, 39.3 MHz |

Every run crosses -180 degrees inside the sweep. The row misses at 1.4 V in at ss_cold (7.82 dB),
ff_cold (8.97 dB) and tt (9.91 dB), with 50 kOhm the worse load at every point; it is listed in
signoff/pending. The review's reading at ss_cold (-8.5 and -7 dB, the closed-loop margin above) came
from a scratch sweep; this bench reads 7.8 dB with 50 kOhm and 9.9 dB with 5 pF alone. The phase
margins, the gains at 10 Hz and the rows phase_margin and loop_gain read the same as before the
change at all fifteen points. More margin needs the follower's second pole moved up (its output
stage or the folding nodes), a change of the drawn core left for its next layout. The fifteen runs
took 574 s of one core (522 s before the change; the longest 61 s, ff_cold at 1.4 V).

## Supply current in test mode (R23)

No bench read VDD's current with TEST high and PD low, the state a tester holds for the whole ramp.
The supply bench now raises TEST at 25 us, after the idd window (20 to 25 us, unchanged), lets go of
ATEST (held at 0 V through 1 mOhm until then, a 100 MOhm and 20 pF meter after), holds code 255 to 35
us and code 0 to 45 us, and averages the current over the last 5 us of each hold. A window whose two
halves differ by more than 2 % of its current and 2 nA counts as not settled and prints no figure.
idd_test_ua is the worse of the two codes; the project row test_idd holds it to 2 uA, the power-down
row's bound, at every corner, so the bench now runs at all five (the idd row stays at tt).

Same run as above (extracted buffer), VDD current in test mode, uA:

| corner | code 255 | code 0 | idd (normal mode, code 255) |
|---|---|---|---|
| tt | 0.0033 | 0.0013 | 115.26 |
| ss_cold | 0.0019 | 0.0013 | 111.32 |
| ss_hot | 0.056 | 0.045 | 114.92 |
| ff_cold | 0.0028 | 0.0020 | 116.80 |
| ff_hot | 0.500 | 0.480 | 119.47 |

The parked follower and bias draw nothing from VDD but leakage: the 5 uA on IBIAS comes from its own
supply, and the string from its references. At tt and the cold corners the figure is a few nA and
at the resolution of the transient: a scratch copy of the tt deck that averaged every 0.5 us read
0.3 to 8.8 nA from window to window with TEST high, around the 3.3 nA of the 5 us average. At ff_hot
the 0.50 uA is close to the power-down figure there (0.47 uA), most of it the follower's drawn core.
The idd figures (and OUT's level) read the same digits as before the change at all five corners. The
five runs took 267 s of one core (135 s before, when CI ran only tt's 28 s); the longest 61 s at
ff_cold. Cases supply_test_known and supply_test_reversed (the worse code first and last),
supply_test_moving (a current still falling: no figure), supply_test_short_list, supply_test_cut_short
and supply_test_sinking (no figure).

## Data-bit skew at the major carry (R21)

The Gray-coded tree is quiet at 127 to 128 only while D0..D7 change together (Quiet major carry,
above). Each level's select is D_i xor D_(i+1); at the carry D6 and D7 change in opposite directions,
so a D7 edge that leads or lags the others by more than the gates' own spread switches level 7 alone
for that time, and the tree passes through code 255 or code 0. The glitch bench now reads the carry
127 to 128 and back twice more, with D7 ahead of D0..D6 by `skew` and then behind them by `skew`,
and prints skew_impulse_nvs and skew_peak_lsb, the worst of those four steps, apart from the rows'
six steps with the bits together. `skew` is a parameter of the deck (0.5 ns by default), swept with
`--at skew=...`. A skewed step's band and area start at its first pin's edge. The record grew from 18
to 26 us. Cases glitch_skew_steps and glitch_skew_reversed (the two groups' worst figures on
different steps and in both orders, each group's larger figure where folding would show), and
glitch_skew_short_list and glitch_skew_garbled (a list of the wrong length, an unknown kind: no
figure); the earlier cases now also reject a skewed figure where no step is skewed.

`signoff sim signoff/gulch_string.toml glitch --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at
skew=0,0.1n,0.2n,0.3n,0.5n --samples 0 -j 2` on the commit "Glitch, loop and supply benches:
data-bit skew, gain margin and test-mode current (work in progress)", extracted buffer; worst of the
four skewed steps, nV*s / LSB:

| skew | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 0.00006 / 0.023 | 0.0016 / 0.070 | 0.00006 / 0.048 | 0.00003 / 0.017 | 0.0001 / 0.110 |
| 0.1 ns | 0.00005 / 0.018 | 0.0024 / 0.064 | 0.00008 / 0.052 | 0.00003 / 0.011 | 0.0001 / 0.108 |
| 0.2 ns | 0.00006 / 0.023 | 0.0020 / 0.077 | 0.00006 / 0.049 | 0.00003 / 0.019 | 0.0001 / 0.108 |
| 0.3 ns | 0.00006 / 0.027 | 0.0023 / 0.078 | 0.00006 / 0.050 | 1.17 / 5.99 | 1.23 / 3.09 |
| 0.5 ns | 2.15 / 6.72 | 1.10 / 5.31 | 1.57 / 5.05 | 2.52 / 12.7 | 2.27 / 6.21 |

The glitch rows' own figures (bits together) read the same as before the change in all 25 runs:
0.0031 nV*s and 0.096 LSB at tt, worst 0.0217 nV*s and 0.342 LSB at ss_hot. The skew either does
nothing or passes a whole code: at ff_cold the gates are fastest, and 0.3 ns already puts 6 LSB on
OUT; at tt, ss_cold and ss_hot the threshold lies between 0.3 and 0.5 ns. Which step glitches
depends on the edges' directions: at 0.5 ns D7 ahead at 128 to 127 (through code 0) is the worst
at tt, ss_cold and ss_hot (tt 2.15 nV*s and 6.72 LSB; 127 to 128 through 255 read 1.13 nV*s and 5.87
LSB, near the review's 6.3 LSB), D7 ahead at 127 to 128 at ff_cold. The largest skew of the sweep that
keeps both glitch rows' limits (2 nV*s, 4 LSB) at every corner is 0.2 ns; 0.3 ns misses at ff_cold.
A scratch copy of the tt deck at 0.5 ns with a 2 ns step limit read 2.148 nV*s and 6.81 LSB against
2.145 and 6.72 at 5 ns (415 s against 290 s), so the step limit holds for these wider glitches too.
The 25 runs took 6008 CPU s (51 minutes on two cores), 181 to 344 s each; the five at the default
0.5 ns took 1194 s together, against 766 s for the 18 us record before (141 to 163 s a corner).

**A latch of D on a load edge.** The usual cure of a parallel-input DAC is a register of the eight
bits clocked by a load pin, so that the tree sees the register's outputs, not the pins. Weighed, not
built here:

- What it buys: the skew at the tree becomes the spread of the register's clock-to-Q, not the
  board's or the chip's routing. The kit's sky130_fd_sc_hd__dfxtp_1 reads 0.269 ns rising and 0.265
  ns falling at tt (1.8 V, 25 C, 0.5 fF, 10 ps clock slew, from its Liberty tables), 0.166 and 0.169
  ns at ff_n40C_1v95 and 0.611 and 0.538 ns at ss_n40C_1v60: at the carry D7 and D0..D6 move in
  opposite directions, so that rise-fall difference, 73 ps at the slow cold corner, is the residual
  skew, inside the 0.2 ns shown above. The glitch rows would then hold without a condition on the
  pins, and several DACs could update together.
- Area: eight such flip-flops are 160 um² by the kit's Liberty (20.0 um² each), with a balanced LOAD
  tree beside them; the follower's drawn core alone is 12697 um².
- A pin: LOAD (the pin list grows by one), which the sequencer can drive from its own clock, inverted
  so that D is settled half a period (50 ns at 10 MHz) before each load edge.
- Timing: D has a setup and hold against LOAD, and the code reaches OUT one load edge later. The
  eight outputs must see matched loads and LOAD must reach the eight clocks together (tens of ps),
  or the register's own skew replaces the pins'.
- Its own glitch: every LOAD edge switches the flip-flops' clock stages (1.79 fF a clock pin at tt,
  more inside) whether the code changes or not. That charge comes from VDD and the substrate in a
  fraction of a nanosecond, and the follower rejects VDD by only 7 to 10 dB at 1 MHz (datasheet,
  PSRR), so the feedthrough has to be read by a bench (load edges with no code change) before the
  mode can be chosen; the latch needs its own supply pin or a quiet digital one to keep it off the
  follower's VDD.

In test mode the sequencer drives D from one register already. The register is a candidate mode for
the top level once every block is drawn; until then the datasheet states the skew the glitch figures
assume.

## CI time: the 256-code transients (sweep, atest, model)

The sweep, atest and the model bench's whole-DAC deck each step the counter through 256 codes in
one transient, each code held 2 us (10 us in atest). The sweep and the model's whole-DAC deck now
limit the step to 400 ns instead of 100 ns; nothing else that was tried made the runs cheaper at
both tt and ff_cold with the figures kept, and none of it came near halving them.

**Runs.** `signoff sim signoff/gulch_string.toml BENCH --corner C --samples 0 -j 1`, "before" at
the commit "README: make test runs the configurations side by side; the datasheet-table target",
"after" at the commit of this section, extracted buffer, user plus system time from
`/usr/bin/time -v` (signoff's extraction of the buffer, some 10 s, is in each). Other work kept all
8 cores of the machine busy, and a run's CPU time moved by up to a quarter with that load (the same
runs took about half as long on a quiet machine, CI time: step 4), so the Newton iterations of the
scratch runs below are the firmer measure of a change.

| bench | corner | CPU s before | CPU s after | figures before | figures after |
|---|---|---|---|---|---|
| sweep | tt | 325.2 | 244.5 | DNL 0.00016556, INL 0.0044352 LSB, 255 rising steps | DNL 0.00022959, INL 0.0045154 LSB, 255 |
| sweep | ff_cold | 836.3 | 694.6 | DNL 0.00025748, INL 0.0050981 LSB, 255 | DNL 0.00030016, INL 0.0051835 LSB, 255 |
| sweep | ss_hot | 254.6 (scratch, 100 ns) | 231.3 | DNL 0.0017761, INL 0.10172 LSB, 255 | DNL 0.0017761, INL 0.10168 LSB, 255 |
| sweep | ss_cold | 233.7 (scratch, 100 ns) | 224.6 | DNL 0.0015070, INL 0.030413 LSB, 255 | DNL 0.0015497, INL 0.0304 LSB, 255 |
| atest | tt | 286.7 | deck unchanged | INL 0.040249 LSB | |
| atest | ff_cold | 712.9 | deck unchanged | INL 0.024587 LSB | |
| model | tt | 460.8 (whole-DAC deck 389.1 s) | 297.6 (236.8 s) | dev 0.0059733 LSB (code 173) | dev 0.0059733 LSB (code 174) |
| model | ff_cold | 1392.0 (whole-DAC deck 832.3 s) | 1098.0 (665.2 s) | dev 0.0093867 LSB (code 255) | dev 0.0093867 LSB (code 255) |

The "before" at ss_hot and ss_cold is the after run's run.sp with the 100 ns limit put back, run
with `ngspice -b` under signoff's start-up file (no extraction in its time). ff_hot was not run. At
the four corners run, DNL and INL moved by 0.00009 LSB at most. The model's string fit, which did
not change, took 561.2 s before and 416.7 s after at ff_cold (56.0 and 43.9 s at tt): the load moved
the CPU times by as much as the deck did, and the iterations below are the measure of the change. At
tt the model's worst code moved from 173 to 174 with the same deviation to the printed digits.

**Where the time goes.** Scratch copies of the sweep's run.sp from the before runs, with the one
change named, run with `ngspice -b` under signoff's start-up file on one core; `rusage` gives the
Newton iterations and time points of the transient. Each code costs about 130 Newton iterations at
tt and 370 at ff_cold, and most of them follow the edge. Cut at 8 us + t (the edge from code 3 to
4) and read against the run cut at 8 us, with the 100 ns limit:

| after the edge | tt: iterations, time points | ff_cold: iterations, time points |
|---|---|---|
| 0 to 1 ns (the pin edge) | 31, 4 | 33, 4 |
| 1 to 2 ns | 23, 4 | 252, 12 (2 rejected) |
| 2 to 5 ns | 18, 4 | 9, 3 |
| 5 to 500 ns | 24, 9 | 24, 9 |
| 0.5 to 2 us (settled, 100 ns steps) | 30, 15 | 30, 15 |

The tree's select logic (XOR, three-inverter chains, 3.8 pF select lines) switches in the first
2 ns, with edges of tens of ps; the step falls to a few ps there and then doubles a point up to the
limit. At ff_cold a time point in the switching takes some 20 Newton iterations. The settled end of
a hold costs 2 iterations a point, about a quarter of the cost at tt and a tenth at ff_cold, so no
step limit or hold can halve the runs.

**Full runs, scratch.** Today's deck in the scratch set-up read the signoff runs' figures exactly
(33,699 iterations and 349.0 CPU s at tt, 94,664 and 802.3 at ff_cold). "Apart" is the largest
difference of one code's reading from today's.

| change | corner | iterations | CPU s | DNL, INL (LSB) | apart (LSB) |
|---|---|---|---|---|---|
| step limit 400 ns (kept) | tt | 28,390 (-16 %) | 314.9 | 0.000230, 0.004515 | 0.0002 |
| step limit 400 ns (kept) | ff_cold | 89,438 (-6 %) | 890.1 | 0.000300, 0.005183 | 0.0002 |
| step limit 400 ns, read 1.48 us after the edge | tt | same run | | 0.001297, 0.004340 | 0.0016 |
| step limit 1 us | tt | 30,040 (-11 %) | 331.9 | 0.001019, 0.004361 | 0.0012 |
| hold 1.5 us | tt | 31,021 (-8 %) | 342.1 | 0.000166, 0.004435 | 0.00002 |
| hold 1.5 us | ff_cold | 89,118 (-6 %) | 745.3 | 0.000257, 0.005098 | 0.0000 |
| 100 ns limit, read 0.98 us after the edge | ff_cold | today's run | | 0.000257, 0.005099 | 0.0002 |
| 100 ns limit, read 0.48 us after the edge | ff_cold | today's run | | 0.001601, 0.005000 | 0.0019 |

The 400 ns limit saves more than the 1.5 us hold at tt, where 17 of the sweep's 21 runs in CI sit (tt and its 16
mismatch samples), and keeps the hold at twice the settling limit for the slow corners. The two do
not add: with the larger limit OUT reads settled later (0.0016 LSB apart at 1.48 us), so a 1.5 us
hold with it would leave no margin. The scratch CPU time at ff_cold with 400 ns (890 s) was
higher than today's (802 s) with 6 % fewer iterations: the load, not the deck.

**Tried and not kept**, on the first 8 codes at ff_cold (16 us; 2,176 iterations, 328 time points,
38.6 s with today's deck):

| change | iterations | time points | CPU s |
|---|---|---|---|
| pin edges 0.1 ns | 2,828 | 370 | 49.0 |
| pin edges 0.5 ns | 2,692 | 360 | 43.5 |
| pin edges 2 ns | 4,401 | 394 | 59.7 |
| pin edges 5 ns | 6,622 | 470 | 82.8 |
| pin edges 50 ns (32 codes) | not finished | | stopped at 320 s; 100.3 s with 1 ns edges |
| ideal steps from B sources, no edge breakpoints, a breakpoint at each read | 6,299 | 561 | 83.3 |
| step limit 50 ns | 2,478 | 480 | 47.9 |
| trtol 7 (ngspice's default) | 2,855 | 584 | 40.7 |
| trtol 20 | 2,082 | 423 | 32.7 |
| itl4 5 or 50 | 2,176 | 328 | the same run |
| bypass = 1 | 2,375 | 331 | 35.1 |

Slower edges leave the select logic's inputs between the rails longer, and its stages then switch
one after another, each with its own run of small steps: the 1 ns edge is the cheapest of those
tried. Without breakpoints the jump of the code fails Newton and the step is cut by 8 again and
again. trtol 20 saved 4 % on the piece, with its figures not proven; not taken. The atest bench's
points are almost all in the doubling chain after the edge (a 2 us limit in a 10 us hold whose
length is set by ss_hot), so it is unchanged; its figures and times are in the table above.

**Time-outs.** `minutes` was set at three times the longest run measured here: sweep 43 (14.2
minutes at ff_cold, before), atest 37 (12.2), model 71 (23.5, of which the string fit took 9.4 and
the whole-DAC deck 13.9); the clean-clone CI runs have since set every bench's (CI time: step 5).

The levers left change the circuit or the count of runs, not the decks: the select logic's edges
(its final stages drive 3.8 pF in tens of ps at ff, -40 C), or fewer 256-code runs in CI.

## KLU in the other whole-DAC benches (CI time: step 5)

The sweep, atest, ramp and the model's transient decks already ran with KLU, which takes a third less
time a Newton iteration on the whole DAC than ngspice's default sparse solver. The other benches on the
whole DAC, or on the follower with the string and tree, did not. They now set `.option klu` too:
startup, settle, pd, glitch, offset, peaking, loop, supply, psrr and the test-mode run. The noise bench
stays on the default solver, because KLU breaks `.noise`, and so does the tree bench, whose operating
points KLU made far worse (The tree's DC sweep at ff_cold).

Each pair below ran side by side on the same loaded machine, `signoff sim signoff/gulch_string.toml
BENCH --corner C --samples 0 -j 1` (offset with `--samples 3`, peaking and loop with `--at vin=1.4`),
on a scratch copy of the commit named and on the same copy with KLU added. CPU seconds are user plus
system from `/usr/bin/time` around the command, so signoff's extraction of the buffer (some 10 s) is in
each. Extracted buffer throughout.

| bench | corner | commit | CPU s, sparse | CPU s, KLU | figures, sparse and KLU |
|---|---|---|---|---|---|
| startup | ff_cold | "Merge branch 'tree'" | 326.6 | 240.7 | start 1.0298 and 1.0301 us, end error 0.3914 mV both |
| settle | ff_cold | the same | 81.6 | 53.3 | 239.02 ns, VSW kick 62.252 mV, both |
| pd | ff_cold | the same | 67.6 | 44.7 | idd 1.7551 and 1.7558 nA, iref 0.01392 nA, ATEST 0.03168 nA, wake 1.0161 us, both |
| offset | tt, 3 samples | the same | 48.0 | 33.9 | 1.8112 to 2.6181 mV, both |
| peaking | ff_cold, 1.4 V | the same | 98.4 | 52.9 | pm_closed 52.527 deg, kick 1.6263 mV, both |
| testmode | ff_cold | the same | 264.5 | 231.1 | 4.7221e-05 LSB, both |
| glitch | ff_cold | "Merge the review's bench repairs ..." | 203.9 | 124.1 | impulse 0.00145 nV*s, peak 0.092938 LSB, skewed 2.5225 nV*s and 12.687 LSB, both |
| loop | ff_cold, 1.4 V | the same | 41.4 | 26.1 | PM 65.158 deg, 91.725 dB at 10 Hz, gain margin 8.9746 dB, both |
| supply | ff_cold | the same | 43.7 | 32.9 | idd 116.8 uA, test-mode current 0.0027526 uA, both |
| psrr | ff_cold | the same | 44.7 | 26.0 | 58.66 dB at 10 Hz, 48.513 at 10 kHz, 10.15 at 1 MHz, output 1.1313 ohm, both |

Every figure reads the same to the printed digits, apart from the power-down supply current's fourth
digit at the nanoampere level. The saving is 13 % on the test-mode run, whose time goes into the
d_cosim ramp's code edges, and 25 to 47 % on the others. The other corners were not run with KLU alone;
the clean-clone CI run runs them all.

## CI time: step 5

**The clean-clone run after the first cuts.** `.ci/run` on a clean clone of the commit "KLU in the
remaining whole-DAC benches ..." (tree rows at 16 codes, the 400 ns step limit, gmin steps of 2 in
the model's fit, KLU, and the new skew, gain-margin and test-mode figures), with an empty HOME and a
read-only copy of the shared documents beside it, took 44 min 27 s of wall time and 309.4
CPU-minutes (user 305.8, system 3.7, from `time`): more than the 272.5 of the run before it, though
every bench that changed had been measured cheaper. Minutes of each bench in that run's folders
(run.sp or command.log.cmd written to run.log or command.log last written):

| bench | runs | minutes | longest run |
|---|---|---|---|
| sweep | 21 | 101.9 | 13.1 (ff_cold) |
| model | 5 | 44.5 | 18.5 (ff_cold) |
| atest | 5 | 27.2 | 11.1 (ff_cold) |
| model_records | 5 | 17.4 | 6.7 (ff_cold) |
| startup | 5 | 16.7 | 4.5 (ff_cold) |
| the string fault's model_records | 5 | 15.3 | 5.9 (ff_cold) |
| spectrum | 5 | 15.1 | 6.7 (ff_cold) |
| peaking | 15 | 11.3 | 1.0 |
| testmode | 5 | 10.9 | 4.1 (ff_cold) |
| glitch | 5 | 10.5 | 2.3 (ff_cold) |
| loop, the buffer's configuration and its fault | 30 | 15.7 | 0.9 |
| every other bench | | under 6 each | |

The runs in CI are slower than the same runs measured one or four at a time: the sweep at tt took
5.1 minutes among eight runs, 3.9 minutes (233.8 CPU s) with four at once, and its mismatch samples
about 4 minutes each. Eight ngspice runs at once share the memory bandwidth and the last-level
cache, so the CPU-minutes of a run depend on how many run beside it.

**The model's fit at the cold corners.** Below 0 C each of the fit's 37 operating points of the
string and tree needs gmin stepping (some 900 Newton iterations), and the fit cost some 5 minutes of
each of the four benches that run it at ff_cold (model, model_records, spectrum and the string fault's
rerun) and 3 at ss_cold. There the path leaks picoamperes and the tap errors do not bow. From that
run's own operating points (`op_CODE` in the model_records folders), `tap_errors` with fewer codes
against all 37, largest change of a code's tap error:

| codes | ff_cold | ss_cold | tt | ss_hot | ff_hot |
|---|---|---|---|---|---|
| 0, 1, 64, 127, 128, 129, 192, 254, 255 | 0.00012 | 0.00012 | 0.00011 | 0.0040 | 0.022 |
| 0, 127, 128, 255 | 0.00017 | 0.00013 | 0.00014 | 0.0079 | 0.029 |
| 0, 255 | 0.00019 | 0.00028 | 0.00016 | 0.010 | 0.025 |

The fit now solves both ends and both sides of the major carry below 0 C and keeps the 37 points
elsewhere. `signoff sim signoff/gulch_string.toml BENCH --corner C --samples 0 -j 1` at the commit
that makes the change, three runs at once, extracted buffer, against the CI run above:

| bench | corner | CI run (37 points) | 4 points | CPU s with 4 points |
|---|---|---|---|---|
| model_records | ff_cold | DNL 0.0280843, INL 0.172814 LSB, step 206.737 ns, 6.7 minutes | DNL 0.028083, INL 0.17284 LSB, step 206.74 ns | 83.6 |
| model_records | ss_cold | DNL 0.0275375, INL 0.170452 LSB, step 289.368 ns | DNL 0.027538, INL 0.17045 LSB, step 289.37 ns | 67.8 |
| model | ff_cold | dev 0.00938667 LSB (code 255), 18.5 minutes | dev 0.0093867 LSB (code 255) | 735.5 |

The string deck at ff_cold now takes 36 s of the model bench (4 points, about 9 s each).

**Tried on the cold operating points and not kept.** A transient through the 37 codes with 5 us
holds, Gear and a 400 ns limit, in place of the operating points (scratch copy of the fit's deck from
a model_records run at ff_cold, `ngspice -b` under signoff's start-up file): 26,565 Newton
iterations over 1,979 time points and 239 CPU s against some 370 s for the 37 points, each code
edge taking the select logic's dozen-iteration points, and KLU failed its first operating point.
On the tree bench's deck at ff_cold (codes 0, 128 and 255, 1,506 iterations): rshunt = 1e12 gave
1,494, rshunt = 1e10 1,460, gmin = 1e-11 1,476, vntol = 1e-5 1,505; reltol = 1e-3 and abstol = 1e-10
gave the same 1,506, and itl1 = 500 2,706, the direct solve failing all the same. With the select
logic replaced by ideal sources at code 0 the tree alone still needed gmin stepping (163 iterations
against 413), with rshunt = 1e9 too: the direct solve fails in the cold lvt gates themselves, not on
floating nodes.

**The clean-clone run of the final step.** `.ci/run` on a clean clone of the commit "Time-outs at
three times each bench's longest run ..." (the four-code fit, time-outs from the run above) took
49 min 49 s and 342.6 CPU-minutes (user 338.6, system 4.0). Every figure read the same as in the run
above but for the model's records at the cold corners (model_dnl 0.0280834 against 0.0280843 LSB at
ff_cold, model_inl 0.17284 against 0.172814). The model benches' fits at ff_cold and ss_cold fell
from some 5 and 3 minutes to under one, yet every bench that did not change ran 10 to 65 % longer
than in the run above (sweep 112.7 minutes against 101.9, atest 32.1 against 27.2, the test-mode run
18.1 against 10.9), and the whole run took 33 CPU-minutes more: the machine, not the change, set
the difference between the two runs. The two-core bound (CPU-minutes / 2 plus the longest run, the
model bench at ff_cold, 16.4 minutes) is 188 minutes, against CI's 120.

**What is left.** Three attempts are recorded in this step (the tree rows at 16 codes with the 400 ns
limit and gmin steps of 2; KLU in every other whole-DAC bench; the four-code fit at the cold corners),
and ci-time stays listed. The 256-code transients are some 175 of the 343 CPU-minutes, and the
sweep's 16 mismatch samples at tt 60 of them; at ss_hot the model's fit still solves 37 points with
gmin stepping (6.0 minutes for model_records there). What would cut it further changes more than a
bench's options: fewer code edges in the static runs (a .dc that Newton follows, which HSPICE mode
does not allow), a select logic that switches in fewer Newton iterations at -40 C, or fewer runs
of 256 codes in CI, each a change of the plan to be reviewed before it is made.

## The drawn string: row order, turns and sign-off (Step 6, R19, R30)

`layout/gs_string.tcl` draws the string in the shared floorplan (`layout/floorplan.tcl`): 16 rows of
16 res_high_po_5p73 units at l = 4 um, each turned so that its body lies along x, every unit and
dummy the same generated cell in the same orientation; a shorted dummy at positions -1 and 16 of
every row and two dummy rows of 18 where rows -1 and 16 would be. Neighbours in a row join head to
head on metal 1 (5.69 um wide, 1.84 um long); a row-end dummy lies under one metal 1 plate with its
neighbour's head, the lower dummy row under one plate on VSS, the upper one on VDD. The row turns
run on metal 2, 2.5 um wide in the 3 um turn lanes and 4.6 um over the row-end dummies, with a via
array on each head. The foot switch (12 x 5/0.15, drawn as six fingers of 10 um) sits left of unit
0, the top switch (24 x 10/0.15, six fingers of 40 um in its own well) left of unit 255, both left
of the left lane; the two inverters of the power-down drivers sit at the foot, and PDT and VDD rise
on metal 3 at x = -37.25 and -34.5 um to the top. Over the tree's width (x from -10 to 170 um) and
in the lanes, the string has nothing in a tree band but the lane straps and the tap landings (a
region query of the GDS in KLayout); left of the left lane its drivers, the VSS tie to the lower
dummy row and the metal 3 lines of PDT and VDD lie at the bands' height. No wire loads remain in
`spice/gen_string.tcl`.

**Row order: plain serpentine.** The two terms, each from the cumulative sum of unit resistances
to each tap and the endpoint INL and DNL of `benches/linearity.inc` (256 units of 300 ohm):

- Gradient. A unit resistance that changes linearly by a fraction a from row 0 to row 15 (512 um)
  gives 33.9a LSB of INL in plain order, at mid-scale (0.034 LSB at a = 0.1 %, 0.34 LSB at 1 %),
  and 0.5a LSB of DNL. The interleaved order 0, 15, 1, 14 ... leaves 8.0a.
- Turns. Metal 2 at 0.125 ohm/sq, 2.5 um wide up a 32 um row pitch: 1.6 ohm a pitch. Extracted, a
  plain turn (one pitch up the lane, two runs over the dummies, two via arrays) puts 7.45 to
  7.53 ohm between the two units' contacts at T16, T32 and T128, against 5.29 ohm at T100 inside a
  row: the turn adds 2.2 ohm, 0.7 % of a unit. (The 5.3 ohm of every junction is the heads' local
  interconnect and contacts, alike at all 256 and so a gain, not INL.) Plain order: 0.0068 LSB of
  DNL at each turn and 0.0064 LSB of INL. Interleaved, the turns span 1 to 15 pitches, 120 in all:
  192 ohm more, 0.17 LSB of INL at mid-scale and 0.079 LSB of DNL with no gradient at all.
- Sum. Plain order holds the row's 0.05 LSB up to a gradient of about 0.13 % across the array
  ((0.05 - 0.0064) / 33.9). Interleaved never holds it, its turns alone being 0.17 LSB, and would
  only do better than plain above a = (0.17 - 0.0064) / (33.9 - 8.0) = 0.63 %, where neither holds
  it. The lanes are 3 um wide, so wider straps cannot buy the interleaved turns back. With thin
  metal 1 turns (22 ohm a pitch, R19) the same sum gives 2.25 LSB for interleaved at mid-scale.

**Sign-off.** `signoff/gs_string.toml` (kind analog, the five corners, the string extracted with
`parasitics = "rc"`), bench `string_dc` (`benches/string_dc.sp`: VREFH, VREFL, PD low and VDD,
one operating point, the 256 taps SB, T1 to T255 read by `benches/string_dc_measure.inc` into
`linearity.inc`; cases string_dc_step and string_dc_missing_tap). `signoff run -j 3
signoff/gs_string.toml` at commit 6baf173 ("String layout: foot and top switches in six fingers
each ..."): DRC clean in Magic and KLayout, LVS match, both faults caught, SIGNOFF PASS.
Extracted, no mismatch:

| corner | string_inl (LSB) | string_dnl (LSB) |
|---|---|---|
| tt | 0.00624 | 0.00665 |
| ss_cold | 0.00564 | 0.00602 |
| ss_hot | 0.00526 | 0.00561 |
| ff_cold | 0.00741 | 0.00791 |
| ff_hot | 0.00691 | 0.00738 |

The schematic reads 0 for both (1.5e-9 and 2.8e-11 LSB at tt, `signoff sim signoff/gs_string.toml
string_dc --corner tt --samples 0 --schematic`). The worst of each is the turn: the model above
with a 2.2 ohm turn gives 0.0064 and 0.0068 LSB at tt, against 0.0062 and 0.0067 extracted. The
whole run, DRC, LVS, extraction, five corners and both faults, took 32 s and 0.91 CPU-minutes
(user plus system from `/usr/bin/time -v`; signoff ran the faults' reruns on up to three cores).

**Extraction size.** `signoff extract signoff/gs_string.toml gs_string` at 6baf173: 1,379 nodes,
1,367 resistors, 729 capacitors and 340 devices (256 units, 68 dummies, 6 + 6 switch fingers, 4
drivers). The schematic has 296 devices (256 units, 12 + 24 switch devices, 4 drivers) on 258
nets. Of the resistors, 411 are on VDD and VSS (the wells under the top switch and the drivers, the
substrate under the units), which carry no current at DC; a tap inside a row has 3 (landing wire,
and one to each unit's contact), a turn node 10 (with its two dummies' ends). The first drawing,
with the switches in 12 and 24 fingers of the schematic's widths, had 1,501 nodes and 1,994
resistors, 858 of them on VDD and VSS: each finger's body, source and drain are nodes of the
wells' and wires' networks. Six fingers each give the same drops across the switches (foot
0.37 mV at tt and 0.43 mV at ss_hot, top 0.44 to 0.48 mV with its strap, at 16 uA: each run's
operating point read with one scratch print line); two fingers of 30 um at the foot raised its
drop to 1.08 mV, and 12 of 20 um at the top gained nothing (0.48 mV, 1,545 resistors).

**Faults.** `tests/faults/fault_circuit_string.patch` now draws unit 0 as res_high_po_1p41 at
l = 1 um in the layout script and types it so in the generator (R30): LVS still matches, and the
extracted string reads 0.690 to 0.771 LSB of DNL over the corners (caught by spec:string_dnl).
`tests/faults/fault_layout_string_turn.patch` leaves out the lane strap of the turn from row 7 to
row 8 (left lane): LVS fails, T128 lacking a resistor end.

**Design failures met.**
- The switches' sources and drains shorted (SB to VREFL, ST to VREFH). The buffer's script puts
  the fingers at a pitch of l + 0.29; at l = 0.15 the kit's generator puts them 0.48 um apart, so
  the vias fell between columns. Fix: pitch max(l + 0.29, 0.48).
- Half the switch fingers' gates floated. At l = 0.15 the generator gives each finger one gate
  pad, below on even fingers and above on odd ones. Fix: both rows of pads strapped and joined by
  a bar left of the first column.
- Metal 1 spacing at the gate via (Magic and KLayout): on a finger's pad the via came 0.075 um
  from the drain column. Fix: the via on the joining bar, below the pads, the bar 0.32 um wide and
  0.65 um from the first column.
- A drawing procedure named `switch` replaced Tcl's own command and the script failed. Renamed.
- The first whole run read a schematic still regenerated with the fault by hand (LVS: XR0 of the
  old kind in the schematic only); `signoff run` reads the working tree, so netlists are rebuilt
  (`make -B netlists`) before a run.

## Tree layout (Step 6, R25)

`layout/gs_tree.tcl` draws the tree into the frame that the string and the tree share
(`layout/floorplan.tcl`; architecture, Step 6) and is built by `make layout`. Kit devices come from
`magic::gencell`, each distinct one generated once and placed as copies.

**The subtree band.** Each string row r has a 22 um band below it that holds one 16-leaf subtree
(levels 0 to 3, 16 + 8 + 4 + 2 gate pairs), drawn alike in all 16 rows: position c holds leaf
gray4(c) of subtree gray(r), so each leaf reaches the tap landing straight above it on metal 2, in
even and odd rows alike (R25). A gate pair is an N under a P, their child columns and parent columns
joined on metal 1 across a 3.6 um gap. From the band's foot: the VSS tap strip; eight metal 3 lines
for the N gates (SEL0-3, SELB0-3) under and over the N row; the N row (tops at 7.6 um); in the gap,
four metal 2 tracks carrying nodes N1 to N4 from level to level; the P row in an n-well strip with
the P gates' eight lines over it; the VDD tap strip; the landings on the band edge at 22 um. Level 0
sits in every position under its landing, level 1 in the odd positions, level 2 in positions 2, 6,
10 and 14, level 3 in 4 and 12 (levels 2 and up are two gate pairs side by side). Node N4 leaves the
band on its track, climbs to metal 3 before the right turn lane and crosses it there.

**The column.** Right of the right turn lane (x 170 to 173 um) stand the eight metal 2 trunks of
SEL0-3 and SELB0-3, then the VSS and VDD trunks, then levels 4, 5 and 6 in columns of their own, each
a metal 4 SEL line, two gate pairs, a metal 4 SELB line and the metal 3 line of the level's parent
nodes. Level 4 sits in every row's band at the height of the band's node tracks, so N4 arrives
straight; level 5 in the odd rows, level 6 in rows 4k + 2. The two root units (level 7) and TN sit
below row 0 at the column's right, TN on metal 3 out to the cell's right edge (20.6 fF extracted).

**The bit lines.** SEL0-3 and SELB0-3 run along every band on metal 3, twice: the N gates' line
under the N row and the P gates' line over the P row. In the band they cross the node tracks
(metal 2), the device columns and supply rails (metal 1) and the leaves' metal 2 risers to the
landings; they cross the right turn lane on metal 3 and end on their trunks. They stay more than
4 um below the band edge, where the string's landings and units begin. SEL4-7 and SELB4-7 run on
metal 4 down the column to the drivers, over the node lines (metal 3) and stubs (metal 2).

**The drivers.** Eight rows at the column's foot, one a level: the XOR, the pass gate, the front
inverter and the two three-inverter chains as pairs of an N under a P with their gates joined across
the gap; supply columns on metal 1 to the rails, outputs joined on metal 2, the next stage fed along
the gap, and the other nets (D, the XOR's complements, G, F, SEL and SELB leaving the row) on metal 3
tracks under or over the row. D0 to D7 enter on metal 4 lines at the foot's left. The cell spans
246.3 x 763.1 um; the foot is 72 x 261 um right of and below the string's frame.

**R25 read from the extraction.** `signoff extract signoff/gs_tree.toml gs_tree` (commit "Tree:
levels 2 to 7 two equal devices in the schematic, as drawn ..."), the leaf N of each landing, with
its N1 node and gate line, by position c = 0 to 15:

- row 2 (even): T32 n1_24 selb0, T33 n1_24 sel0, T34 n1_25 sel0, T35 n1_25 selb0, T36 n1_27 selb0,
  T37 n1_27 sel0, T38 n1_26 sel0, T39 n1_26 selb0, T40 n1_30 selb0, T41 n1_30 sel0, T42 n1_31 sel0,
  T43 n1_31 selb0, T44 n1_29 selb0, T45 n1_29 sel0, T46 n1_28 sel0, T47 n1_28 selb0;
- row 3 (odd): T63 n1_16 selb0, T62 n1_16 sel0, T61 n1_17 sel0, T60 n1_17 selb0, T59 n1_19 selb0,
  T58 n1_19 sel0, T57 n1_18 sel0, T56 n1_18 selb0, T55 n1_22 selb0, T54 n1_22 sel0, T53 n1_23 sel0,
  T52 n1_23 selb0, T51 n1_21 selb0, T50 n1_21 sel0, T49 n1_20 sel0, T48 n1_20 selb0.

Both rows read the same gates position by position, and the odd row holds its taps in reverse: the
reflected tree's own reversal is the serpentine's. The planted fault
(`tests/faults/fault_layout_tree_leaves.patch`, taps 58 and 59 on each other's leaf) is caught by
LVS, which finds sel0 and selb0 wired differently (`signoff run signoff/gs_tree.toml --only faults`,
commit "Design notes: the tree's floorplan, ...", 46 s).

**Design failures met.**

- *Vias without a cut.* The first LVS left the level 2 inputs of one subtree position open in all
  16 rows. Cause: centred shapes were rounded to the 5 nm grid edge by edge, so a via whose centre
  fell on a half step came out 0.255 um wide, too small for Magic to put a cut in it when writing
  GDS. Fix: the centre is put on the grid first.
- *A gate on VDD.* A many-finger driver PMOS generated with its gate pads below had every other
  finger's pad on top, onto the VDD columns (the kit's generator alternates them). Fix: the wide
  driver devices are one-finger devices side by side (fingers of at most 3 um N, 5.625 um P).
- *Diffusion off centre.* With pads on one side the generator centres the whole cell, so the
  diffusion moves 0.155 um (N) or 0.18 um (P) away from its pads; drawn as if centred, the vias on
  the driver P columns came within 0.04 um of the gate pads (1,136 Magic met1.2 markers). Fix: each
  device is placed by its diffusion.
- *Implant and well spacing.* Level 0's P (L 0.35) and level 2's (L 0.6) had 0.375 um between
  their p implants (psdm.1, 96 markers); the driver P's own n-wells reached below the painted strip
  and left notches (nwell.2a, hvi.5). Fix: level 2 and 3 units 0.1 um further from the leaves, the
  driver n-well strip 1 um below the P row.
- *Width bins.* Extracted, the path resistance at ss_cold read 42.15 kOhm (code 143) against the
  schematic's 37.62 kOhm (code 147), over the stretch row's 40. Cause: the layout draws the level 2
  and 3 NMOS (6 um) as two of 3 um, the level 2 PMOS (12 um) as two of 6 um and the column's NMOS
  (8 um) as two of 4 um, and the kit's models are binned by device width: a scratch schematic split
  the same way read 42.152 kOhm. Fix: the generator now splits levels 2 to 7 as drawn, so the
  schematic holds the drawn devices, and the level 2 and 3 NMOS are 8 um (two of 4 um): 39.48 kOhm
  at ss_cold. Widening the column's NMOS to 10 um too read 36.54 kOhm but 1.85 nA of leakage at
  ss_hot, against 1.59 nA with 8 um: not taken.
- *Bit-line load* (mended after this section was written: Tree drivers for the drawn select lines). Extracted, the wire alone on SEL1, SEL2 and SEL3 is 1.36, 1.31 and
  1.13 pF (SELB3 0.90 pF; SEL0 1.31 pF), against the 1.9, 1.0 and 0.5 pF, gates included, that
  their drivers were sized for (spice/gen_tree.tcl): each band carries every line twice at a
  0.75 um pitch. The tree bench reads DC figures and does not see it. A scratch deck (the extracted
  tree, all taps at 0.8 V, D0, D2, D4 and D6 stepped at once, ss, 125 C, 1.62 V, plain `ngspice -b`
  under the kit's ss corner files, commit "Tree layout plot; ...") read these 10-90 % edges of
  SEL rising and SELB falling, in ns, against the 2 ns the final stages were sized for:
  SEL0 1.36 and 1.54, SEL1 2.64 and 2.38, SEL2 4.95 and 5.00, SEL3 8.02 and 6.56, SEL4 1.11 and
  1.36, SEL5 1.57 and 1.70, SEL6 1.19 and 1.04. The schematic, which has no wire load now, reads
  1.47 and 1.52 for SEL3 and 0.48 and 0.46 for SEL0 in the same deck. What is left: the level 1 to 3
  final stages sized for the drawn lines (in proportion, some 10, 10 and 8 um of NMOS against 6, 3
  and 1.5), checked with the glitch, overlap and settling rows once the tree's layout key enters the
  whole DAC's configuration after its cost is measured (R28). Not done here: those rows were not run.

**Figures.** `signoff run signoff/gs_tree.toml -j 3` at commit "Tree: levels 2 to 7 two equal
devices in the schematic, as drawn ...": SIGNOFF PASS (DRC zero in Magic and KLayout, LVS match,
fault caught), 3.8 minutes on this machine, 6.4 CPU-minutes. The tree bench over its 16 codes,
extracted (parasitics "c") from that run and schematic from `signoff sim signoff/gs_tree.toml tree
--corner C --samples 0 --schematic`, same commit:

| corner | ron_kohm extracted | ron_kohm schematic | leak_na extracted | leak_na schematic |
|---|---|---|---|---|
| tt | 8.0343 (code 199) | 8.0343 | 0.058763 (code 0) | 0.058763 |
| ss_cold | 39.476 (147) | 39.476 | 0.051240 (0) | 0.051240 |
| ss_hot | 12.991 (165) | 12.991 | 1.5916 (255) | 1.5916 |
| ff_cold | 4.6305 (238) | 4.6305 | 0.066361 (0) | 0.066361 |
| ff_hot | 5.4690 (255) | 5.4690 | 1.5799 (255) | 1.5799 |

The bench solves operating points, so the extracted capacitance does not move it; the two agree to
the digits printed. tree_leak holds with 0.41 nA to spare at ss_hot; tree_ron (stretch) with
0.52 kOhm at ss_cold.

**Cost.** The extraction holds 1,528 MOS devices (the schematic 1,504: the drivers' wide devices are
one-finger devices in the layout) and 7,259 capacitors, 14.47 pF in all, 2,301 of them under
0.1 fF; the schematic now has none (it had 271 estimated wire loads at the start of this step).
The tree bench at ff_cold, each run alone (`signoff sim signoff/gs_tree.toml tree --corner ff_cold
--samples 0`, with and without `--schematic`, commit "Tree layout: comments on the size tables"):
173.7 CPU-seconds extracted against 117.0 schematic, 1.48 times, for the same figures. It is the
first measure of what the whole DAC's benches will pay per operating point once the tree's layout
key is in (R28); their transients were not run on the extraction here.

The layout plot `doc/plots/gs_tree_layout.png` was first made with `klayout -zz -rd gds=build/gds/gs_tree.gds -rd
png=doc/plots/gs_tree_layout.png -r doc/plots/gs_buffer_layout.py` on the same commit's `make layout`; `make plots-layout` now makes it with those of the follower and the pair (the script renamed `doc/plots/layout_plot.py`).

## The pair of string and tree (Step 6, R25, R31)

`layout/gs_pair.tcl` reads the two drawn cells' GDS, places both at one origin in a cell of its own,
as the top level will (the two share the frame of `layout/floorplan.tcl`: each row's tap landings
meet those of the subtree below it), and labels the pair's ports in its own top cell over the
cells' own port labels. `spice/gs_pair.spice` is its SPICE wrapper, joining the two cells by tap;
VDD and VSS stand in both cells and are taken as joined by the level above (`joined`).
`signoff/gs_pair.toml` (kind analog, the five corners) checks the pair's DRC and LVS, where a tap on
the wrong leaf or a row offset by a unit pitch shows, and holds row pair_ron: the tree's path
resistance at the tree bench's 16 codes with the drawn string feeding the taps
(`benches/pair_path.sp`, one transfer-function analysis a code from a test current at TN to the
voltage between TN and the selected tap's net, read by `benches/pair_measure.inc`; cases pair_*).

**Capacitance only.** With `parasitics = "rc"` the pair's netlist held 34,978 resistors and 28,498
capacitors, and the path bench's first operating point (tt, gmin stepping) had not converged after
40 minutes; KLU made the schematic's operating point fail outright (gmin and source stepping
failed). The pair is extracted with capacitance only, which holds the coupling of the bit lines to
the tap wires across the cells' edge; the string's wire resistance is read by its own
configuration, and by the whole DAC's benches, which take the string with "rc".

**Figures.** `signoff run signoff/gs_pair.toml -j 2` at commit "Tree drivers of levels 1 to 3 sized
for the drawn select lines ...": DRC zero in Magic and KLayout, LVS match, SIGNOFF PASS, 234,030 um²
(reported only). pair_ron, extracted, against the tree bench on the tree alone (tree's own
configuration, same commit's layout):

| corner | pair_ron (kOhm) | tree_ron, tree alone (kOhm) |
|---|---|---|
| tt | 8.0345 | 8.0343 |
| ss_cold | 39.484 | 39.476 |
| ss_hot | 12.990 | 12.991 |
| ff_cold | 4.6310 | 4.6305 |
| ff_hot | 5.4682 | 5.4690 |

The path through the drawn string reads within 0.01 kOhm of the tree alone: the landings and leaf
wires add nothing that the devices do not dwarf. The bench ran 47 s (ff_hot) to 328 s (ff_cold,
gmin stepping) a corner.

**Tap-to-leaf pairs (R25).** From the pair's extraction (`build/signoff/gs_pair/netlists/gs_pair.spice`
of that run), the NMOS of level 0 on each tap, with its level-1 node and its gate, in the order of
the physical positions 0 to 15 (tap:node/gate), labelled by reading each record of the netlist:

- row 0 (even, taps rising left to right): T0:n1_0/selb0 T1:n1_0/sel0 T2:n1_1/sel0 T3:n1_1/selb0
  T4:n1_3/selb0 T5:n1_3/sel0 T6:n1_2/sel0 T7:n1_2/selb0 T8:n1_6/selb0 T9:n1_6/sel0 T10:n1_7/sel0
  T11:n1_7/selb0 T12:n1_5/selb0 T13:n1_5/sel0 T14:n1_4/sel0 T15:n1_4/selb0
- row 1 (odd, taps falling left to right): T31:n1_8/selb0 T30:n1_8/sel0 T29:n1_9/sel0
  T28:n1_9/selb0 T27:n1_11/selb0 T26:n1_11/sel0 T25:n1_10/sel0 T24:n1_10/selb0 T23:n1_14/selb0
  T22:n1_14/sel0 T21:n1_15/sel0 T20:n1_15/selb0 T19:n1_13/selb0 T18:n1_13/sel0 T17:n1_12/sel0
  T16:n1_12/selb0

Position c holds leaf gray4(c) in both rows (tap k's leaf is gray(k), its level-1 node gray(k)/2):
the same gates in the same places, the odd row's node numbers 8 higher, and every tap on the leaf
straight below it; the odd row's reversal is the reflected tree's own, and no tap crosses a row.

## Tree drivers for the drawn select lines

The tree's layout found the select lines of levels 1 to 3 slower than the 2 ns their drivers were
sized for (Tree layout, bit-line load): each band carries every line of levels 0 to 3, some 1.1 to
1.4 pF of wire a line, against the 1.9, 1.0 and 0.5 pF (gates included) that levels 1 to 3 were
sized for; SEL3 rose in 8.0 ns at ss, 125 C. Fix: the final stages of levels 1, 2 and 3 at 12, 9
and 9 um of NMOS (P 3.75 times, at 0.2 um), against 6, 3 and 1.5, in proportion to the edges that
were read, and in whole fingers of 3 um as level 0's. Checked with the layout keys in the DAC's configuration
(`signoff sim signoff/gulch_string.toml glitch|settle --corner C --samples 0`, commit 54d4f0f):
glitch at ss_hot 0.025 nV s and 0.38 LSB (0.022 and 0.34 on the schematics, commit 87636b6), the
0.5 ns skewed carry at ff_cold 0.63 nV s and 3.69 LSB (2.52 and 12.7), settling at ss_hot 337 ns; the
step-6 CI runs read every glitch and settling row met at the five corners (README).

A design failure on the way: drawn at 10, 10 and 8 um, the one-finger devices of 2.5 and 2.67 um
were extracted as 2 um wide (LVS: XNTRUEC1 W=10 in the schematic, 8 in the layout), while the same
generator's 2.5 um middle stage and its 3 um fingers extract whole. The cause was not found; the
sizes were taken in whole fingers of 3 um instead, and LVS matches (`signoff run
signoff/gs_tree.toml`, SIGNOFF PASS).

## Cost of the drawn string and tree in the whole DAC (R28)

Each layout key was entered in `signoff/gulch_string.toml` only after the sweep's and the model's
cost at ff_cold with it was measured (`signoff sim signoff/gulch_string.toml BENCH --corner ff_cold
--samples 0 -j 1`, user CPU seconds from `/usr/bin/time -v`, four runs side by side on the 8-core
machine each time, the schematic's runs beside the drawn ones so that both see the same load):

| runs | commit | bench | schematic string and tree | drawn | ratio |
|---|---|---|---|---|---|
| string key, `parasitics = "rc"` | 3b518d7 ("Merge branch 'string'") | sweep | 856 s | 994 s | 1.16 |
| | | model | 992 s | 1,075 s | 1.08 |
| string ("rc") and tree ("c") keys | abab6b0 ("Tree drivers of levels 1 to 3 ...") | sweep | 983 s | 1,493 s | 1.52 |
| | | model | 1,048 s | 1,609 s | 1.54 |

The figures moved as the drawn wiring says they should: at ff_cold the sweep's DNL went from
0.0003 to 0.0081 LSB with the string drawn (its row turns) and 0.0092 LSB with both, INL from
0.0052 to 0.0096 LSB; model dev_lsb 0.0094 to 0.0092 LSB. The tree's extraction (1,528 devices and
7,259 capacitors, most of them coupling between the select lines and the tree's nodes, where the
schematic has none) is the larger part: the select logic's switching after each code edge, which
already set most of the 256-code transients' cost (CI time: step 5), now solves a matrix with the
lines' coupling in it. The keys stay in (every whole-DAC row holds the drawn blocks); what was done
to hold the cost down:

1. The string's switches in six fingers each rather than the schematic's 12 and 24 (The drawn
   string: extraction size): 1,367 resistors instead of 1,994 for the same drops.
2. The tree with capacitance only in the DAC's configuration: its path resistance is its devices'
   (the pair reads the path with the drawn string at 0.01 kOhm from the tree alone), and the wire
   resistance of the select lines would add thousands of nodes.
3. The pair with capacitance only: with wire resistance its 35,000-resistor netlist did not reach
   its first operating point in 40 minutes.

None of them brings CI near its budget: the 256-code transients (sweep with its 16 mismatch
samples, atest, the model's agreement) cost some 1.5 times what they did on the schematics, and
they were already most of CI's 343 CPU-minutes. What would: fewer 256-code runs in CI, which the
locked rows (dnl_mismatch over 16 samples, the sweep's and atest's rows at five corners) do not
allow, or a select logic whose switching solves in fewer points. `ci-time` stays listed with the
clean-clone run's figures (README, CI time).

## CI time: step 6

**First clean-clone run** (commit fb235be, `.ci/run` with an empty HOME and a read-only copy of the
shared documents, 8 cores, `time`): 82 min 48 s of wall time, 575.2 CPU-minutes (user 570.1, system
5.0), exit 2. Every configuration passed or was open as listed but one: the tree's own bench timed
out at ff_cold in `signoff/gs_tree.toml`, after 8.8 minutes with 13 of its 16 codes read, against
its time-out of 9 minutes set from a run alone (2.9 minutes). Cause: `make test` started the five
configurations side by side, each with signoff's own share of the cores, so in the first quarter of
an hour some 20 simulations shared 8 cores, and a wall-clock time-out set from an idle machine
fell; the same deck on the same extracted tree took 3.4 minutes at ff_cold later in the DAC's own
configuration of that run, which also ran it. Fix: the drawn blocks' configurations run one
simulation at a time beside the DAC's (`make test`, BLOCK_JOBS = 1); the tree's rows tree_leak and
tree_ron are read in the tree's own configuration only (the DAC's ran the same bench on the same
extraction a second time); every bench's time-out at three times its longest run in this run's
folders (the tree's from the run that was stopped: 27 minutes).

The longest runs: the sweep at ff_cold 29.4 minutes (14.0 on the schematics, commit 87636b6), the
model at ff_cold 23.4 (18.5), atest at ff_cold 21.2 (13.4), the pair's path bench at ff_cold 12.0,
model_records' string fault rerun at ss_hot 10.6, ramp 9.8, the tree alone 8.8 (stopped), testmode
7.6, startup 7.1. The DAC's spec group took 4,223 s (2,583 on the schematics) and its faults 677 s.

**Second clean-clone run** (commit 1285017, the same way): 67 min 32 s of wall time, 469.5
CPU-minutes (user 465.5, system 4.0), exit 0; `make test` 4051 s. signoff run: gs_buffer, gs_string,
gs_tree and gs_pair SIGNOFF PASS, gulch_string SIGNOFF OPEN (spec 33 of 34 in 3459 s, overlap_window
out of reach as listed; faults 2 of 2 in 526 s, model_dnl 0.774 to 0.869 LSB under the string fault).
Every row of the DAC read as in the first run to the digits in `values.csv`. Every bench ran shorter
than in the first run (the sweep at ff_cold 22.5 minutes, the model 19.9, atest 19.0, the tree alone
5.1 at ss_hot), so the time-outs from the first run stand. The two-core bound is 469.5 / 2 + 22.5 =
257 minutes, more than twice CI's 120: ci-time stays listed.

## One run for the static rows and the model (R33)

The model bench's agreement ran the whole DAC over the same 256 codes, with the sweep's counter,
hold, reading time and integration, that the sweep had just run at the same corner: five whole-DAC
runs of 256 codes a CI run, some 50 CPU-minutes of the step-6 runs. The specification's locked row
model_agreement now reads `sweep.model_dev_lsb`, the transistors' levels from the sweep's own run.

The sweep is now the command `tclsh benches/model.tcl sweep`. It runs `benches/sweep.sp` as it
stands, with the whole-DAC harness giving way to the top level and the fixture (the blocks come from
signoff's netlist, as in every command bench). At the five corners it first fits the model as the
other model benches do, then runs it beside the transistors on the same pins in the same transient,
with its own bias current and load, reads it at the end of each hold as the sweep reads OUT, and
prints the largest difference as model_dev_lsb. At the mismatch seeds, whose header switches the
kit's mismatch on, it runs the transistors alone, as the model is fitted at the corners. The deck's
own figures (DNL, INL, rising steps and the endpoint errors) are printed by its measurement
includes into its log and read back by `printed_figures`, which fails on a figure that is missing,
printed twice or not a number; `make crossings` runs the deck as it stands, and the datasheet's
plots replay the deck that the command writes.
The old model deck ran with ngspice's nobreak; the combined deck keeps the sweep's options and
breakpoints, so that the transistors' levels are the plain deck's (below).

**Runs** (`signoff sim signoff/gulch_string.toml sweep --corner tt --samples 0`, and `--samples 2`,
on commit bf95fcf's circuits with the command in place, extracted buffer, string and tree, four
runs at once on a machine otherwise idle, the second command's own tt run among them): at tt DNL 0.0070054 LSB, INL 0.0089282 LSB, 255
rising steps and the endpoint errors equal to the plain deck's in a stopped clean-clone CI run of the
same circuits to every printed digit, and model_dev_lsb 0.0061867 LSB at code 175 against the model
bench's 0.006187 in the step-6 CI runs; samples 1 and 2 equal to the plain deck's to every printed
digit (DNL 0.022948 and 0.020442 LSB). The fit took 224 s at tt (the string's 37 operating points
216 s of it) and the deck 457 s; a sample's deck alone 471 and 477 s.

The datasheet's plot script replays the deck that the command writes, and reads DNL and INL from its
transient's plot: the model's table is printed from a plot of its own, and the first replay, which
read the current plot, wrote empty files. With `setplot tran1` the replay at tt (run by hand in the
plot script's run folder, the whole of `make plots` not run) wrote 255 DNL and 256 INL values whose
largest are the deck's own dnl_lsb and inl_lsb.

The fit is still made once in each of the four model benches at a corner (sweep, model_records,
spectrum, spectrum_check); fitting once a corner (R38) is not built.

## CI time: step 7

**First clean-clone run** (commit 7a1403c, `.ci/run` with an empty HOME and a read-only copy of the
shared documents, 8 cores, `time`): 63 min 19 s of wall time, 422.7 CPU-minutes (user 418.3, system
4.4), exit 0; `make test` 3798 s. **Second** (commit b57028b, which changed only the sweep's
time-out, from 92 to 73 minutes, and documents; the same way): 57 min 36 s, 396.7 CPU-minutes (user
392.8, system 4.0), exit 0; `make test` 3456 s. In both, gulch_string SIGNOFF OPEN (spec 33 of 34,
overlap_window out of reach as listed; faults 2 of 2) and gs_buffer, gs_string, gs_tree and gs_pair
SIGNOFF PASS; every configuration's `values.csv` the same in the two runs, and every figure that the
datasheet prints the same as in step 6's runs.

Against step 6's green run (469.5 CPU-minutes) the two runs took 47 and 73 CPU-minutes less; the
model bench's five whole-DAC runs were some 50 (review R33), and the rest is the machine's load,
which moved two runs of the same benches by 26 CPU-minutes. The longest runs (second run, from each run folder's first and
last file): the sweep at ff_cold 23.7 minutes (the fit 1.9, the deck 21.8), atest at ff_cold 18.3,
the sweep at ss_hot 17.4 (the fit 11.5: the string's 37 operating points, 11.3 minutes, against 1.6
at ff_cold, where the fit solves 4), the sweep at tt and ff_hot 12.0. The fit is still made in each of
the four model benches at a corner, and at ss_hot the string's operating points cost more than the
sweep's deck there; fitting once a corner is review R38's, not built. The two-core bound is 396.7 / 2
+ 23.7 = 222 minutes.

After the second run every bench's time-out was set to three times its longest run in the two runs'
folders (each folder's first to last file), the run named beside it in the configuration: most
were from step 6's first run, whose runs were longer with five configurations sharing the cores
(atest 64 minutes then, 56 now; the pair's path bench 37, now 20; the tree's 27, now 18). A third
clean-clone run with them (commit 626ddf9) took 59 min 5 s and 397.1 CPU-minutes, exit 0, every
configuration's figures the same as the second's; its longest run, the sweep at ff_cold, 22.4
minutes. A fourth (commit fcfdbc8, documents only since 626ddf9), on a newly started
machine, took 63 min 48 s and 425.6 CPU-minutes, exit 0, with the same figures; its runs were
longer (the sweep at ff_cold 25.4 minutes against 22.4 in the third run, atest at ff_cold 19.1,
the pair's path bench 7.6 against 6.5 in the second), past a third of the
time-outs of six benches, which were raised to three times their runs there. A fifth (commit
1e4db04, with those time-outs) took 61 min 12 s and 425.9 CPU-minutes, exit 0, with the same
figures; atest, ramp, startup and noise ran past a third of theirs by a few percent (atest at
ff_cold 19.6 minutes against 19.1), and theirs were raised likewise. Between two runs of the same
benches on this machine a bench's longest run moved by up to a third (the tree's own bench, 5.9
minutes in the fourth run and 4.4 in the fifth), so each new run can take a bench past three times
the last one's time while still far inside its time-out.
