# gulch-string

gulch-string is an 8-bit voltage-output DAC on SKY130. A string of 256 res_high_po units between the
bench references VREFL (0.2 V) and VREFH (1.4 V) is decoded by an eight-level tree of lvt transmission
gates, and a complementary-input two-stage Miller follower drives OUT into 5 pF and 50 kOhm. One LSB is
4.6875 mV and code k ideally gives 0.2 V + k LSB. A test mode (TEST high) parks the follower and routes
the tree node to ATEST, so a tester can measure the string apart from the buffer. PD powers the part
down: the follower parks, the string is cut at both ends and the ATEST path opens, whatever TEST is.

The string's units are res_high_po_5p73 at L = 4 um, about 300 ohm with 0.6 % of mismatch, so the
endpoint INL over mismatch stays near 0.05 LSB. The tree is Gray-coded and reflected: level i is
selected by D_i xor D_(i+1), so a unit code step switches exactly one level, onto a node that already
holds the new tap, and the major carry no longer throws OUT 16 LSB off. The follower's input stage
hands its tail current from the P pair to the N pair over a window of some 230 mV of input, set by
VSW, so the offset step between the two pairs spreads over many codes instead of landing in one. The
follower's core, the string and the tree are drawn (`layout/gs_buffer.tcl`, `layout/gs_string.tcl`,
`layout/gs_tree.tcl`, in Magic), the string and tree in one shared floorplan that `layout/gs_pair.tcl`
places together as the top level will; every bench that holds a drawn block simulates its extracted
netlist. The bias block and the ATEST switch are schematics yet.

## Block diagram

```
 VREFH ─[PD switch]─┐                               PARK = TEST or PD, from gs_bias
                    │ SB, T1..T255   TN                 │
               gs_string ═══▶ gs_tree ──┬──────────▶ gs_buffer ──┬──▶ OUT (5 pF ‖ 50 kOhm)
                    │            ▲      │              ▲  ▲      │
 VREFL ─[PD switch]─┘  D0..D7 ───┘      └──▶ gs_atest ◀┼──┼──────┘ guard follows OUT
                                             │         │  └── INN (OUT→INN drawn in the top level)
 TEST, PD ───────────────────────────────────┴─▶ ATEST │  (path closed for TEST and not PD)
 IBIAS 5 uA ──▶ gs_bias ── VBN VBP VCN VCP VSW PARK ───┘
```

| block | file | contents |
|---|---|---|
| gs_string | `spice/gs_string.spice`, `layout/gs_string.tcl` | 256 res_high_po units, one instance each, body to VSS, and the power-down switches at both ends (typed out by `spice/gen_string.tcl`); drawn as 16 serpentine rows of 16 with dummies, turns on metal 2 |
| gs_tree | `spice/gs_tree.spice`, `layout/gs_tree.tcl` | 510 lvt transmission gates in a Gray-coded, reflected tree, and the eight bit drivers with their XORs (typed out by `spice/gen_tree.tcl`); drawn as one 16-leaf subtree under each string row, levels 4 to 7 in a column, the drivers at its foot |
| gs_buffer | `spice/gs_buffer.spice`, `layout/gs_buffer.tcl` | complementary lvt pairs with tail handover and the N tail's keep-alive, folded cascode, Miller output stage, park switches; drawn in Magic |
| gs_bias | `spice/gs_bias.spice` | mirrors of the 5 uA bench current, cascode gates, VSW divider, PARK = TEST or PD |
| gs_atest | `spice/gs_atest.spice` | T-switch from TN to ATEST with a guard held at OUT, break-before-make drivers, closed for TEST and not PD |
| gs_pair | `spice/gs_pair.spice`, `layout/gs_pair.tcl` | the drawn string and tree placed together, joined by tap (checked on its own, R31) |
| gulch_string | `spice/gulch_string.spice` | top level: the five blocks and the OUT to INN wire |

## Pins

| pin | kind | range | role |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 | one supply, VSS is the substrate |
| VREFH, VREFL | analog in | 1.4 V, 0.2 V | string references, supplied by the bench |
| IBIAS | analog in | 5 uA into the pin | bias current, from its own supply |
| D0..D7 | digital in | 1.8 V CMOS | code, D7 the MSB |
| TEST | digital in | 1.8 V CMOS | high: follower parked, TN routed to ATEST |
| PD | digital in | 1.8 V CMOS | high: power-down, follower parked, string cut, ATEST path open; wins over TEST |
| OUT | analog out | 0.2 to 1.4 V | buffered output |
| ATEST | analog inout | 0.2 to 1.4 V | tree node in test mode, held at 0 V by the tester in normal mode |

## Results

Simulations with the kit's models at the five corners of the specification (tt 1.8 V 27 C; ss and ff
at 1.62 V and 1.98 V, -40 C and 125 C). The buffer core, the string and the tree are their extracted
layouts: the buffer and the tree with capacitance only, the string with wire resistance too, so that
its row turns count (tag "extracted buffer, string and tree" where a bench holds all three, "extracted
buffer" where it holds the follower alone with the bias block); the bias block and the ATEST switch
are schematics with junction areas and estimated wire loads. Rows at every corner give the worst of
the five corners, the mismatch rows the worst fixed-seed sample at tt. The Verilog-A model is fitted
at each corner to block benches run there on the same extracted blocks, and the sweep runs it beside
the whole DAC on transistors, on the same pins in the same transient, so that model_agreement
compares the two over the sweep's own 256 codes (tag "model and extracted buffer, string and
tree"); at the mismatch seeds the sweep runs the transistors alone. model_dnl, model_inl and
model_settling are the model's own records, too long for CI on transistors (tag "model"). The
sequencer's rows come from its RTL in Icarus and from its routed layout in the stock OpenROAD flow.

The figures come from the clean-clone runs of `.ci/run` of this step (CI time, below), with an empty
HOME and a read-only copy of the shared documents beside it: the first, of commit 7a1403c ("One run
for the static rows and the model ..."), and the second, of commit b57028b, which changed only the
sweep's time-out and documents; the two read the same figures to the digits in `values.csv`. In each,
`signoff run signoff/gulch_string.toml` gave SIGNOFF OPEN (33 of 34 spec items, the one failure,
overlap_window, recorded out of reach and on `signoff/pending`; faults 2 of 2), and the
configurations of the drawn buffer, string, tree and pair SIGNOFF PASS. signoff's own table words the
DAC's rows "on the schematic", because the bias block and the ATEST switch have no layout; the tag
below says which blocks a bench holds extracted. The circuits are those of the step that drew the
string and tree (its CI runs, commits fb235be and 1285017), and every row's least, typical and
greatest figure reads as there to the digits that the datasheet prints; model_agreement, now from the
sweep's own run, reads 0.006187 LSB at tt and 0.156 at ff_hot, as the model bench's second run of the
codes did. Against the run of the step before that (commit 87636b6, all on schematics but the
buffer): the string's turns put 0.008 LSB of DNL into the ramp (0.0002 before), the sweep's
INL rose from 0.192 to 0.205 LSB and the worst mismatch DNL from 0.028 to 0.031 LSB, the worst offset
sample read 4.94 mV against 3.99, atest_inl 0.165 against 0.151 LSB; every binding row holds.

| row | what | limit | worst | where | bench | tag |
|---|---|---|---|---|---|---|
| dnl | \|DNL\|, 256-code sweep | ≤ 0.5 LSB | 0.018 LSB | ff_hot | `sweep` | extracted buffer, string and tree |
| dnl_mismatch | \|DNL\|, 16 fixed-seed mismatch samples | ≤ 0.5 LSB | 0.031 LSB | tt sample 14 | `sweep` | extracted buffer, string and tree |
| dnl_mismatch_stretch | the same, stretch | ≤ 0.25 LSB | 0.031 LSB | tt sample 14 | `sweep` | extracted buffer, string and tree |
| inl | endpoint \|INL\|, 256-code sweep | ≤ 1 LSB | 0.205 LSB | ff_hot | `sweep` | extracted buffer, string and tree |
| monotonic | rising steps | ≥ 255 | 255 | all corners | `sweep` | extracted buffer, string and tree |
| offset | \|OUT − 0.8 V\| at code 128, 32 mismatch samples | ≤ 12 mV | 4.94 mV | tt sample 16 | `offset` | extracted buffer, string and tree |
| settling | code 0 to 255 and back, to 0.5 LSB | ≤ 1000 ns | 380 ns | ss_cold | `settle` | extracted buffer, string and tree |
| settling_stretch | the same, stretch | ≤ 500 ns | 380 ns | ss_cold | `settle` | extracted buffer, string and tree |
| phase_margin | follower PM at 0.2, 0.8, 1.4 V, 5 pF alone and with 50 kOhm | ≥ 50 deg | 63.0 deg | ff_hot, 1.4 V | `loop` | extracted buffer, string and tree |
| atest_inl | endpoint \|INL\| at ATEST, TEST high | ≤ 0.5 LSB | 0.165 LSB | ss_hot | `atest` | extracted buffer, string and tree |
| idd | VDD current at code 255 | ≤ 200 uA | 115.3 uA | tt (row at tt only) | `supply` | extracted buffer, string and tree |
| overlap | range where both pairs hold 90 % of the tail | ≥ 4.6875 mV | 94.1 mV | ss_cold | `overlap` | extracted buffer |
| ramp | \|DNL\|, 1 us a code transient, all 256 codes | ≤ 0.5 LSB | 0.0078 LSB | tt (row at tt only) | `ramp` | extracted buffer, string and tree |
| startup | power-up (TEST low, high, PD high), late IBIAS, wake from TEST and PD in either order, PD on a code change | ≤ 10 us | 1.39 us | ss_cold | `startup` | extracted buffer, string and tree |
| model_agreement | \|model − transistors\|, 256 codes | ≤ 0.25 LSB | 0.156 LSB | ff_hot | `sweep` | model and extracted buffer, string and tree |
| sequencer_bench | failed checks of the sequencer's self-checking bench | = 0 | 0 (67,002 checks) | (no corner) | `seq_bench` | RTL |
| sequencer_reset | X or Z outputs after reset | = 0 | 0 | (no corner) | `seq_bench` | RTL |
| sequencer_setup | setup slack, slow and fast corners, 5 % derate | ≥ 0 ns | 77.64 ns | (flow) | `seq_flow` | routed sequencer |
| sequencer_hold | hold slack, the same | ≥ 0 ns | 0.099 ns | (flow) | `seq_flow` | routed sequencer |
| sequencer_route | detailed-route violations | = 0 | 0 | (flow) | `seq_flow` | routed sequencer |
| settling_steps (project) | slowest of 0→255, 255→0, 0→127, 127→128, 128→127 | ≤ 1000 ns | 380 ns | ss_cold | `settle` | extracted buffer, string and tree |
| startup_level (project) | \|OUT − ideal\| at the end of each start-up case | ≤ 12 mV | 1.83 mV | ff_hot | `startup` | extracted buffer, string and tree |
| overlap_window (project) | handover window inside the common range | = 1 | 0: missed, out of reach | ss_cold (met at the other four) | `overlap` | extracted buffer |
| tedge_bbm (project) | guard and series gates both off on each TEST edge | ≥ 1 ns | 7.7 ns | ff_cold | `tedge` | extracted buffer |
| glitch_impulse (project) | area of OUT outside its band at 127↔128, 63↔64, 191↔192 | ≤ 2 nV·s | 0.025 nV·s | ss_hot | `glitch` | extracted buffer, string and tree |
| glitch_peak (project) | peak of OUT outside its band, the same steps | ≤ 4 LSB | 0.38 LSB | ss_hot | `glitch` | extracted buffer, string and tree |
| pd_idd (project) | VDD current in power-down, TEST low and high, code 255 | ≤ 2 uA | 0.523 uA | ff_hot | `pd` | extracted buffer, string and tree |
| pd_iref (project) | current at VREFH in power-down | ≤ 10 nA | 0.780 nA | ss_hot | `pd` | extracted buffer, string and tree |
| pd_atest (project) | current into ATEST's 0 V source in power-down | ≤ 1 nA | 0.131 nA | ff_hot | `pd` | extracted buffer, string and tree |
| pd_wake (project) | PD falling to OUT within 0.5 LSB, codes 0, 128, 255 | ≤ 2 us | 1.38 us | ss_cold | `pd` | extracted buffer, string and tree |
| test_idd (project) | VDD current with TEST high and PD low, codes 255 and 0 | ≤ 2 uA | 0.527 uA | ff_hot | `supply` | extracted buffer, string and tree |
| spectrum_agreement (project) | \|SNDR of the model − SNDR of the transistors\|, 64-sample sine | ≤ 1 dB | 0.0026 dB | tt (row at tt only) | `spectrum_check` | model and extracted buffer, string and tree |
| testmode_atest (project) | \|ATEST at STROBE − static ATEST\|, code 0's eight holds and codes 1 to 8, sequencer RTL through d_cosim | ≤ 0.5 LSB | 0.00008 LSB | ss_cold | `testmode` | extracted buffer, string and tree |
| model_dnl (project) | the model's \|DNL\| over 100 fixed-seed draws of the string's mismatch | ≤ 0.5 LSB | 0.032 LSB | ff_cold | `model_records` | model |
| model_inl (project) | the model's endpoint \|INL\|, the same draws | ≤ 1 LSB | 0.249 LSB | ss_hot | `model_records` | model |
| model_settling (project) | the model's 0→255 step to 0.5 LSB | ≤ 1000 ns | 298 ns | ss_hot | `model_records` | model |
| loop_gain (project, stretch) | open-loop gain at 10 Hz, 0.2, 0.8, 1.4 V | ≥ 70 dB | 72.1 dB | ff_hot, 0.2 V | `loop` | extracted buffer, string and tree |
| gain_margin (project, stretch) | open loop's -\|T\| where its phase reaches -180 deg, 0.2, 0.8, 1.4 V, the worse load | ≥ 10 dB | 7.90 dB: missed | ss_cold, 1.4 V | `loop` | extracted buffer, string and tree |
| closed_margin (project, stretch) | closed follower's damping read as a second-order margin, with a kick that must die away | ≥ 50 deg | 48.3 deg: missed | ss_cold, 1.4 V | `peaking` | extracted buffer, string and tree |
| transfer_gain (project, stretch) | incremental gain 1/(de/dvin), 0.2 to 1.4 V | ≥ 70 dB | 34.9 dB: missed | ff_hot, 0.2 V | `transfer` | extracted buffer |
| transfer_vos (project, stretch) | offset change over 0.2 to 1.4 V | ≤ 0.3 mV | 1.04 mV: missed | ff_hot | `transfer` | extracted buffer |
| tswitch_ron (project, stretch) | ATEST switch resistance | ≤ 5 kOhm | 4.56 kOhm | ss_cold | `tswitch` | extracted buffer |
| tswitch_leak (project, stretch) | off ATEST switch leakage into TN | ≤ 1 nA | 0.048 nA | ss_hot | `tswitch` | extracted buffer |
| psrr (project, stretch) | VDD rejection at OUT at 10 Hz, code 128 | ≥ 50 dB | 58.3 dB | ss_cold | `psrr` | extracted buffer, string and tree |
| noise (project, stretch) | output noise 10 Hz to 1 MHz, code 128 | ≤ 200 uV | 75.3 uV | ff_hot | `noise` | extracted buffer, string and tree |
| sndr (project, stretch) | the model's SNDR, 1024-sample full-scale sine at 1 MHz updates | ≥ 48 dB | 49.9 dB | ss_hot | `spectrum` | model |

The datasheet gives the other figures a DAC user reads (zero-code, full-scale and gain errors, PSRR at
10 kHz and 1 MHz, output resistance, noise densities, SFDR, the power-down current and wake), each
over the corners of the same run.

The transient benches (sweep, atest, ramp, settle, startup, glitch) integrate with Gear: with the
trapezoidal rule they read up to 0.03 LSB of numerical error in a settled level, and the start-up bench
read 6.39 us at ss_cold from numerical ringing (design notes).

The settle bench also prints the largest excursion of the handover gate VSW after a step: 62 mV at
worst (ff_hot), against 180 mV before the handover switch was shortened (finding R13).

The drawn buffer, from `signoff run signoff/gs_buffer.toml` in the CI runs: zero DRC errors in
Magic's full rules and in KLayout's deck, LVS match, 1068 fF of extracted wiring capacitance, 12697
um² (about 112 by 113 um, reported only), phase margin 62.9 degrees at worst (ff_hot, 1.4 V, 5 pF
alone), and both planted faults caught: the deep n-well left out (by LVS) and the nulling resistor
strapped in layout and schematic alike (by the phase-margin row). A plot of the layout is
`doc/plots/gs_buffer_layout.png` (`make plots-layout`).

![buffer layout](doc/plots/gs_buffer_layout.png)

The drawn string, tree and pair, each from its own configuration in the CI runs, every one
SIGNOFF PASS with zero DRC errors in Magic and KLayout and LVS match:

| configuration | row | limit | least | tt | worst | tag |
|---|---|---|---|---|---|---|
| `gs_string` | string_inl, endpoint \|INL\| of the 256 taps at DC, no mismatch | ≤ 0.05 LSB | 0.0053 (ss_hot) | 0.0062 | 0.0074 (ff_cold) | extracted string, with wire resistance |
| `gs_string` | string_dnl, \|DNL\| of the same taps | ≤ 0.05 LSB | 0.0056 (ss_hot) | 0.0067 | 0.0079 (ff_cold) | extracted string, with wire resistance |
| `gs_tree` | tree_leak, off-gate leakage into the path, 16 codes, the top taps among them | ≤ 2 nA | 0.051 (ss_cold) | 0.059 | 1.59 (ss_hot) | extracted tree |
| `gs_tree` | tree_ron (stretch), tap-to-TN path resistance, the same codes | ≤ 40 kOhm | 4.63 (ff_cold) | 8.03 | 39.5 (ss_cold) | extracted tree |
| `gs_pair` | pair_ron, path from the selected tap's landing to TN with the drawn string feeding the taps, the same codes | ≤ 40 kOhm | 4.63 (ff_cold) | 8.03 | 39.5 (ss_cold) | extracted pair |

The string is 119,681 um² with 1,344 fF of wiring, the tree 187,967 um² with 14,588 fF, the pair
234,031 um² (areas reported only). The string's rows read its row turns, 2.2 ohm each against a
300 ohm unit (design notes, The drawn string); the schematic reads 0. The planted faults of the drawn
blocks are caught: unit 0 drawn and typed as the old res_high_po_1p41 unit (string_dnl, and LVS still
matches), one row turn's strap left out (LVS), and two leaves of one subtree on each other's tap (LVS of
the tree). The pair's extraction gives each tap's leaf: an odd row's taps sit on the same gates in the
same places as an even row's, so no tap crosses a row (design notes, The pair of string and tree).
Plots: `doc/plots/gs_tree_layout.png` and `doc/plots/gs_pair_layout.png` (`make plots-layout`).

![string and tree placed together](doc/plots/gs_pair_layout.png)

The DAC's own planted faults, from `signoff run signoff/gulch_string.toml` in the CI runs, are both
caught: the string's bottom unit drawn and typed as the narrow unit of old (res_high_po_1p41, l = 1)
in the layout script and the generator together, so that the extracted string carries it (row
model_dnl read 0.774 to 0.869 LSB over the five corners against 0.032 clean) and the
sequencer's hold counter loaded one clock too long (row sequencer_bench, 516 failures).

The glitch rows hold with the D pins switching together. The glitch bench also prints the carry 127
to 128 and back with D7 0.5 ns early and late, as figures of their own: up to 1.05 nV·s (ff_hot) and
3.69 LSB (ff_cold) in the CI runs with the string and tree drawn, against 2.52 nV·s and 12.7 LSB on the
schematics (commit 87636b6); the skew sweep that showed the rows holding with up to 0.2 ns of skew at
every corner was run on the schematics and not repeated (datasheet, glitch against data-bit skew).

The test-mode run over all 256 codes at ss_hot (`make testmode-ramp`, outside CI, extracted buffer,
the other blocks schematics, commit 1d7c394, not repeated with the string and tree drawn) put ATEST at each STROBE within 0.0061 LSB of
the same code's static level (worst at code 227), in 70.9 CPU-minutes on one core.

Everything that fails stands in `signoff/pending` with its reason. The design review and its status are
in `doc/design_review.rst`, and each design failure with its cause and fix in `doc/design-notes.md`.

## CI time

`.ci/run` on a clean clone with an empty HOME and a read-only copy of the shared documents beside it,
on this machine's 8 cores, from `time`, with the string and tree drawn:

| run | commit | wall time | CPU-minutes (user + system) | `make test` | longest single run | two-core bound | exit |
|---|---|---|---|---|---|---|---|
| step 6, first | fb235be | 82 min 48 s | 575.2 (570.1 + 5.0) | | sweep at ff_cold, 29.4 min | 317 min | 2: the tree's own bench timed out at ff_cold |
| step 6, second | 1285017 | 67 min 32 s | 469.5 (465.5 + 4.0) | 4051 s | sweep at ff_cold, 22.5 min | 257 min | 0 |
| this step, first | 7a1403c | 63 min 19 s | 422.7 (418.3 + 4.4) | 3798 s | sweep at ff_cold, 24.1 min | 235 min | 0 |
| this step, second | b57028b | 57 min 36 s | 396.7 (392.8 + 4.0) | 3456 s | sweep at ff_cold, 23.7 min | 222 min | 0 |
| this step, third | 626ddf9 | 59 min 5 s | 397.1 (392.7 + 4.5) | 3544 s | sweep at ff_cold, 22.4 min | 221 min | 0 |
| this step, fourth | fcfdbc8 | 63 min 48 s | 425.6 (421.2 + 4.5) | 3828 s | sweep at ff_cold, 25.4 min | 238 min | 0 |
| this step, fifth | 1e4db04 | 61 min 12 s | 425.9 (421.9 + 4.0) | 3671 s | sweep at ff_cold, 25.2 min | 238 min | 0 |

The two-core bound is CPU-minutes / 2 plus the longest single run. This step's sweep runs its deck
once, with the fitted model beside the transistors at the corners, where the model bench ran the
same 256 codes a second time (design notes, One run for the static rows and the model): that bench's
five runs (19.9 minutes at ff_cold in step 6's second run) are gone, and the sweep's runs at the
corners carry the fit (1.9 minutes of the 23.7 at ff_cold, 11.5 of the 17.4 at ss_hot in the second
run, where the string's operating points are slow). The five runs of this step read the same
figures: the first and third matched the second's `values.csv` file by file, the fifth the
fourth's, and the fourth's rows the README's figures. Every run is over the budget of 45 minutes and 250 CPU-minutes
and the specification's aim of 30 minutes; three runs take longer than the 15 minutes a run may (in
the fifth: the sweep at ff_cold 25.2 minutes and at ss_hot 17.7, atest at ff_cold 19.6), and the
two-core bound, 238 minutes in the last two, is past CI's 120: `ci-time` stays on
`signoff/pending`. The drawn tree's extraction makes the 256-code transients some 1.5 times dearer
than on the schematics (design notes, Cost of the drawn string and tree), and they are most of CI.
Each bench's time-out is three times its longest run in the folders of this step's runs, that run
named beside it in the configuration; the fourth and fifth runs, on a newly started machine, ran
longer than the first three and raised ten time-outs, and the commit after the fifth run changed
time-outs and documents only and was not run whole (design notes, CI time: step 7).

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs
every bench at every corner, holds each figure to the specification's locked limits and prints a verdict
on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in
`signoff/pending`, which CI prints, and the design is not yet signed off. Besides it the project uses
ngspice 45 (with its d_cosim code model and Icarus's ivlng library), Magic, Netgen and KLayout (through
`signoff` and `make layout`), OpenVAF (the model), Icarus Verilog (the sequencer's bench and the test-mode
run), the OpenROAD flow scripts at `$FLOW_HOME` with OpenROAD and Yosys (the sequencer's flow), Tcl 8.6,
Python 3 and GNU make. `make plots` installs matplotlib into a virtual environment under `build/`.

## Use

```
make layout          # draws the buffer core, the string, the tree and their pair: build/gds/*.gds
make model           # compiles the Verilog-A model with OpenVAF: build/model/gs_dac.osdi
make sweep           # the 256-code sweep at tt: DNL, INL, rising steps and the model beside it
make sequencer-bench # the sequencer's self-checking bench and reset test in Icarus
make sequencer-flow  # the sequencer through the stock OpenROAD flow, slow and fast corners, 5 % derate
make test            # layout, model, known-answer cases, then signoff run on each configuration, side by side
make crossings       # each block's shortest bench at the crossings of the specification's ranges, outside CI
make testmode-ramp   # all 256 codes of the test mode through the sequencer at ss_hot, outside CI
make tree-record     # the tree's path resistance and leakage at all 256 codes and five corners, outside CI
make plots           # the datasheet's curves (doc/plots), outside CI
```

`make ramp` runs the 1 us-a-code ramp at tt, `make datasheet-table RUN="..."` types out the datasheet's
two tables from the last `signoff run`, and `make plots-layout` renders the layout plots (buffer, tree,
and the string and tree together).
`.ci/run` installs what is missing, rebuilds the generated netlists and model tables, fails if they differ
from the committed ones, prints `signoff/pending` and runs `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, the top level, and the two netlist generators |
| `layout/` | the Magic Tcl scripts of the drawn buffer core, string, tree and their pair, and the floorplan that the string and tree share |
| `model/` | the Verilog-A model `gs_dac.va` and the generator of its 256 code parameters |
| `rtl/` | the code-ramp sequencer `gs_sequencer.sv` |
| `flow/` | the sequencer's stock OpenROAD flow: `config.mk`, `constraint.sdc`, the flow script and its timing scripts |
| `benches/` | one ngspice deck a bench, the model's and the test mode's bench scripts, the sequencer's testbenches, plus the shared harness, stimulus and measurement includes |
| `signoff/` | locked limits (copied unchanged), the DAC's configuration and one for each drawn block (gs_buffer, gs_string, gs_tree, gs_pair), the pending list, the out-of-reach records; `crossings/` holds the configuration of `make crossings`, which CI does not run |
| `tests/` | known-answer cases for the measurement includes and the bench scripts (`tests/cases/`), their runner, planted faults (`tests/faults/`) |
| `doc/` | datasheet, tester procedure, design review table, design notes, plots |
