# gulch-string

gulch-string is an 8-bit voltage-output DAC on SKY130. A string of 256 res_high_po units between the
bench references VREFL (0.2 V) and VREFH (1.4 V) is decoded by an eight-level tree of lvt transmission
gates, and a complementary-input two-stage Miller follower drives OUT into 5 pF and 50 kOhm. One LSB is
4.6875 mV and code k ideally gives 0.2 V + k LSB. A test mode (TEST high) parks the follower and routes
the tree node to ATEST, so a tester can measure the string apart from the buffer.

The follower's input stage hands its tail current from the P pair to the N pair over a window of some
250 mV of input, set by VSW, so the offset step between the two pairs spreads over many codes instead
of landing in one.

## Block diagram

```
 VREFH ─┐                                           park (TEST)
        │ T0..T255            TN                        │
   gs_string ═══════▶ gs_tree ──┬──────────────▶ gs_buffer ──┬──▶ OUT (5 pF ‖ 50 kOhm)
        │                ▲      │                  ▲  ▲      │
 VREFL ─┘       D0..D7 ──┘      └──▶ gs_atest ◀────┼──┼──────┘ guard follows OUT
                                        │          │  └── INN (OUT→INN drawn in the top level)
 TEST ──────────────────────────────────┴──▶ ATEST │
 IBIAS 5 uA ──▶ gs_bias ── VBN VBP VCN VCP VSW ────┘
```

| block | file | contents |
|---|---|---|
| gs_string | `spice/gs_string.spice` | 256 res_high_po units, one instance each, body to VSS (typed out by `spice/gen_string.tcl`) |
| gs_tree | `spice/gs_tree.spice` | 510 lvt transmission gates and the eight bit drivers (typed out by `spice/gen_tree.tcl`) |
| gs_buffer | `spice/gs_buffer.spice` | complementary lvt pairs with tail handover, folded cascode, Miller output stage, park switches |
| gs_bias | `spice/gs_bias.spice` | mirrors of the 5 uA bench current, cascode gates, VSW divider |
| gs_atest | `spice/gs_atest.spice` | T-switch from TN to ATEST with a guard held at OUT, break-before-make drivers |
| gulch_string | `spice/gulch_string.spice` | top level: the five blocks and the OUT to INN wire |

## Pins

| pin | kind | range | role |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 | one supply, VSS is the substrate |
| VREFH, VREFL | analog in | 1.4 V, 0.2 V | string references, supplied by the bench |
| IBIAS | analog in | 5 uA into the pin | bias current, from its own supply |
| D0..D7 | digital in | 1.8 V CMOS | code, D7 the MSB |
| TEST | digital in | 1.8 V CMOS | high: follower parked, TN routed to ATEST |
| OUT | analog out | 0.2 to 1.4 V | buffered output |
| ATEST | analog inout | 0.2 to 1.4 V | tree node in test mode, held at 0 V by the tester in normal mode |

## Results

Schematic simulations of the whole DAC and its blocks with the kit's models, junction areas and
estimated wire loads, at the five corners of the specification (tt 1.8 V 27 C; ss and ff at 1.62 V and
1.98 V, -40 C and 125 C). Each figure is the worst over the corners the row runs at, made by the
bench named in the row. Nothing here is extracted yet and there is no model yet.

All figures come from one run, `signoff run signoff/gulch_string.toml` on 2026-12-25 (verdict SIGNOFF
OPEN, spec group 2522 s on 8 cores), with the circuit as committed in "Loop bench carries the ATEST guard
and the tree's path budget at INP". Rows at every corner give the worst of the five corners; the mismatch
rows give the worst fixed-seed sample at tt.

| row | what | limit | worst | where | bench | tag |
|---|---|---|---|---|---|---|
| dnl | \|DNL\|, 256-code sweep | ≤ 0.5 LSB | 0.033 LSB | ss_hot | `sweep` | schematic |
| dnl_mismatch | \|DNL\|, 16 fixed-seed mismatch samples | ≤ 0.5 LSB | 0.104 LSB | tt sample 12 | `sweep` | schematic |
| dnl_mismatch_stretch | the same, stretch | ≤ 0.25 LSB | 0.104 LSB | tt sample 12 | `sweep` | schematic |
| inl | endpoint \|INL\|, 256-code sweep | ≤ 1 LSB | 0.273 LSB | ff_hot | `sweep` | schematic |
| monotonic | rising steps | ≥ 255 | 255 | all corners | `sweep` | schematic |
| offset | \|OUT − 0.8 V\| at code 128, 32 mismatch samples | ≤ 12 mV | 4.76 mV | tt sample 12 | `offset` | schematic |
| settling | code 0 to 255, to 0.5 LSB | ≤ 1000 ns | 299 ns | ss_cold | `settle` | schematic |
| settling_stretch | the same, stretch | ≤ 500 ns | 299 ns | ss_cold | `settle` | schematic |
| phase_margin | follower PM at 0.2, 0.8, 1.4 V | ≥ 50 deg | 57.4 deg | ff_hot, 1.4 V | `loop` | schematic |
| atest_inl | endpoint \|INL\| at ATEST, TEST high | ≤ 0.5 LSB | 0.255 LSB | ss_hot | `atest` | schematic |
| idd | VDD current at code 255 | ≤ 200 uA | 115.5 uA | tt (row at tt only) | `supply` | schematic |
| overlap | range where both pairs hold 90 % of the tail | ≥ 4.6875 mV | 35.0 mV | ss_cold | `overlap` | schematic |
| ramp | \|DNL\|, 1 us a code transient, all 256 codes | ≤ 0.5 LSB | 0.021 LSB | tt (row at tt only), 297 s of run time | `ramp` | schematic |
| startup | power-up (TEST low, high), late IBIAS, wake; codes 0, 128, 255 | ≤ 10 us | 1.96 us | ss_cold | `startup` | schematic |
| model_agreement | \|model − transistors\| | ≤ 0.25 LSB | not built | — | — | — |
| sequencer_* | sequencer bench, reset, setup, hold, route | as locked | not built | — | — | — |
| overlap_window (project) | handover window inside the common range | = 1 | 0: missed | ss_cold (met at the other four) | `overlap` | schematic |
| tree_ron (project, stretch) | largest tap-to-TN path resistance | ≤ 40 kOhm | 26.4 kOhm | ss_cold | `tree` | schematic |
| tree_leak (project, stretch) | off-gate leakage into the path | ≤ 2 nA | 1.99 nA | ss_hot | `tree` | schematic |
| loop_gain (project, stretch) | open-loop gain at 10 Hz, 0.2, 0.8, 1.4 V | ≥ 70 dB | 72.3 dB (1) | ff_hot, 0.2 V | `loop` | schematic |
| transfer_gain (project, stretch) | incremental gain 1/(de/dvin), 0.2 to 1.4 V | ≥ 70 dB | 34.7 dB: missed | ff_hot, 0.2 V | `transfer` | schematic |
| transfer_vos (project, stretch) | offset change over 0.2 to 1.4 V | ≤ 0.3 mV | 1.07 mV: missed | ff_hot | `transfer` | schematic |
| tswitch_ron (project, stretch) | ATEST switch resistance | ≤ 5 kOhm | 2.81 kOhm | ss_cold | `tswitch` | schematic |
| tswitch_leak (project, stretch) | off ATEST switch leakage into TN | ≤ 1 nA | 0.067 nA | ss_hot | `tswitch` | schematic |
| tedge_bbm (project) | guard and series gates both off on each TEST edge | ≥ 1 ns | 7.6 ns (2) | ff_cold | `tedge` | schematic |

(1) The row loop_gain was added after that run; its figure is the loop bench's `dcgain_db` printed in
the same run. The transfer rows measure the closed follower's incremental gain and offset change
(finding R10); why they miss at ff_hot is in the design notes, and the miss stands in `signoff/pending`.
(2) The bench tedge and its row were added after that run; the figure is from `signoff sim
signoff/gulch_string.toml tedge` at the five corners on 2026-12-25.
Everything that fails stands in `signoff/pending` with its reason.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs
every bench at every corner, holds each figure to the specification's locked limits and prints a verdict
on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in
`signoff/pending`, which CI prints, and the design is not yet signed off. Besides it the project uses
ngspice 45, Tcl 8.6 and GNU make.

## Use

```
make sweep    # the 256-code sweep at tt: prints DNL, INL and rising steps
make test     # known-answer cases of the bench measurements, then signoff run on each configuration
```

`make ramp` runs the 1 us-a-code ramp at tt. `.ci/run` installs what is missing, rebuilds the generated
netlists, fails if they differ from the committed ones, prints `signoff/pending` and runs `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, the top level, and the two netlist generators |
| `benches/` | one ngspice deck a bench, plus shared stimulus and measurement includes |
| `signoff/` | locked limits (copied unchanged), the configuration, the pending list |
| `tests/` | known-answer decks for the measurement includes (`tests/cases/`) and their runner |
| `docs/` | review table, design notes |
