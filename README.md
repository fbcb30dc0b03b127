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
1.98 V, -40 C and 125 C). Each figure is the worst over the corners the row runs at, from the run
named, made by `signoff sim` on the bench of that name with the circuit as committed. Nothing here is
extracted yet and there is no model yet.

RESULTS_TABLE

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
