# gulch-string datasheet

8-bit voltage-output resistor-string DAC for SKY130, with a test mode that brings the string out
apart from the buffer, and a code-ramp sequencer for the tester.

- 256 res_high_po units between VREFL (0.2 V) and VREFH (1.4 V): 1 LSB = 4.6875 mV, monotonic by
  construction; code k gives VREFL + k LSB.
- Eight-level lvt transmission-gate tree; complementary-input two-stage Miller follower whose tail
  current is handed from the P pair to the N pair over some 230 mV of input, so the two pairs' offset
  step spreads over many codes.
- Drives 5 pF in parallel with 50 kOhm; settles full scale in under 1 us at every corner.
- One supply, 1.62 to 1.98 V, -40 to 125 C; about 115 uA at tt.
- TEST parks the follower and routes the tree node to ATEST; the sequencer (SystemVerilog) ramps the
  code with a STROBE a code for the tester.
- PD powers the part down: under 0.5 uA from VDD at every corner, the string cut at both ends, and
  back within 0.5 LSB in under 1.5 us.

Every figure below names its run and its tag: **model** (the Verilog-A model), **schematic** (SPICE
netlists with junction areas and estimated wire loads), or **extracted buffer** (the follower's drawn
core, extracted with capacitance only, with the other blocks as schematics). The kit's models are used
throughout (sky130A, ngspice 45).

## Pins

| pin | type | description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | also the substrate |
| VREFH | analog in | top of the string, 1.4 V, through a PMOS switch; the string draws about 9 uA (130 kOhm at tt), nothing in power-down |
| VREFL | analog in | bottom of the string, 0.2 V, through an NMOS switch, on which tap 0 sits |
| IBIAS | analog in | 5 uA into the pin from its own supply |
| D0..D7 | digital in | code, D7 the MSB; 1.8 V CMOS levels (switching near VDD/2) |
| TEST | digital in | high: follower parked (OUT pulled to VSS, tails and output stage off), tree node to ATEST |
| PD | digital in | high: power-down (Modes below); PD wins over TEST |
| OUT | analog out | buffered output, 0.2 to 1.4 V, into up to 5 pF and down to 50 kOhm |
| ATEST | analog in/out | tree node in test mode; in normal mode the off T-switch isolates it (the tester holds it at 0 V) |

The sequencer (`rtl/gs_sequencer.sv`) is a separate logic block: CLK (10 MHz), RST_N, TEST, HOLD[3:0],
D_IN[7:0] in; D[7:0] (to the DAC's D pins), STROBE, DONE out. Its timing is under Test mode below.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| VREFH | | 1.4 | | V |
| VREFL | | 0.2 | | V |
| IBIAS | | 5 | | uA |
| load on OUT | 50 kOhm | | 5 pF | |
| load on ATEST in test mode | 100 MOhm | | 20 pF | |
| process | ss | tt | ff | kit corners, resistors and capacitors high with ss, low with ff |

The specification's corners: tt 1.8 V 27 C; ss 1.62 V at -40 C and at 125 C (ss_cold, ss_hot); ff 1.98
V at -40 C and at 125 C (ff_cold, ff_hot). Further crossings of these ranges are recorded in the design
notes (section "Crossings of the specification's ranges"), not in CI.

## Electrical characteristics

<!-- characteristics: typed out by doc/datasheet_table.py, do not edit by hand -->
From the clean-clone CI run of the commit "Overlap and tswitch benches ramp their input in a transient instead of a .dc sweep ..." (`signoff run signoff/gulch_string.toml`, 2026-12-25). Least and greatest are over the corners of the row (the worst sample for a
mismatch row); typical is tt where the row is read there.

| row | what | limit | least | typical (tt) | greatest | unit | tag |
|---|---|---|---|---|---|---|---|
| dnl | \|DNL\|, buffered output, all 256 codes, transistors | at most 0.5 | 0.0005891 | 0.0005891 | 0.03145 | LSB | extracted buffer |
| dnl_mismatch | \|DNL\|, buffered output, all 256 codes, fixed-seed mismatch run | at most 0.5 | 0.05895 | - | 0.08542 | LSB | extracted buffer |
| inl | endpoint \|INL\|, buffered output, all 256 codes, transistors | at most 1.0 | 0.004322 | 0.004322 | 0.2506 | LSB | extracted buffer |
| offset | \|output - 0.8 V\| at code 128, untrimmed, fixed-seed mismatch run | at most 12 | 0.1249 | - | 6.679 | mV | extracted buffer |
| settling | code 0 to 255 into 5 pF and 50 kOhm, to within 0.5 LSB of the final value | at most 1000 | 277 | 283.6 | 380.1 | ns | extracted buffer |
| phase_margin | buffer loop phase margin as a follower, 5 pF load, inputs 0.2, 0.8 and 1.4 V | at least 50 | 63.14 | - | 96.83 | deg | extracted buffer |
| atest_inl | endpoint \|INL\| at ATEST with TEST high, into 100 MOhm and 20 pF, all 256 codes | at most 0.5 | 0.04524 | 0.06213 | 0.2497 | LSB | extracted buffer |
| idd | VDD current at code 255 into 50 kOhm, bench reference and bias currents excluded | at most 200 | 115.1 | 115.1 | 115.1 | uA | extracted buffer |
| overlap | input range where both complementary pairs conduct (at least one LSB wide) | at least 4.6875 | 56.68 | 503.3 | 1034 | mV | extracted buffer |
| dnl_mismatch_stretch | \|DNL\| over the mismatch run, stretch goal | at most 0.25 (stretch) | 0.05895 | - | 0.08542 | LSB | extracted buffer |
| settling_stretch | code 0 to 255 settling, stretch goal | at most 500 (stretch) | 277 | 283.6 | 380.1 | ns | extracted buffer |
| monotonic | rising steps of the buffered output over the 256-code sweep | at least 255 | 255 | 255 | 255 | steps | extracted buffer |
| ramp | \|DNL\| of the buffered output sampled in a transient that holds each code for 1 us | at most 0.5 | 0.01616 | 0.01616 | 0.01616 | LSB | extracted buffer |
| startup | after VDD rises, and after TEST falls, OUT within 0.5 LSB of its final value | at most 10 | 0.7403 | 1.079 | 1.435 | us | extracted buffer |
| model_agreement | largest \|model - transistors\| over all 256 output codes at the same corner | at most 0.25 | 0.007893 | 0.007893 | 0.1597 | LSB | model and extracted buffer |
| sequencer_bench | self-checking bench of the code-ramp sequencer | at most 0 | 0 | 0 | 0 | failures | RTL |
| sequencer_reset | sequencer outputs unknown after reset, in Icarus | at most 0 | 0 | 0 | 0 | outputs | RTL |
| sequencer_setup | worst setup slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 77.15 | 77.15 | 77.15 | ns | routed sequencer |
| sequencer_hold | worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 0.099 | 0.099 | 0.099 | ns | routed sequencer |
| sequencer_route | detailed-route violations of the sequencer | at most 0 | 0 | 0 | 0 | violations | routed sequencer |
| tree_ron | largest path resistance from tap to TN over the codes, at mid-rail and both ends | at most 40 (stretch) | 5.194 | 8.532 | 26.44 | kOhm | schematic |
| tree_leak | largest leakage of the off gates into the selected path | at most 2 (stretch) | 0.02928 | 0.03356 | 1.993 | nA | schematic |
| transfer_gain | least incremental gain 1/(de/dvin) of the closed follower over 0.2 to 1.4 V with 50 kOhm and 5 pF: loop gain and the offset's change with input together | at least 70 (stretch) | 34.74 | 76.77 | 76.77 | dB | extracted buffer |
| loop_gain | the follower's open-loop gain at 10 Hz, loop opened between OUT and INN, at inputs of 0.2, 0.8 and 1.4 V | at least 70 (stretch) | 71.86 | - | 91.6 | dB | extracted buffer |
| transfer_vos | change of the follower's systematic offset over 0.2 to 1.4 V | at most 0.3 (stretch) | 0.0276 | 0.0276 | 1.067 | mV | extracted buffer |
| tswitch_ron | ATEST switch resistance, TN to ATEST, test mode, 0.2 to 1.4 V | at most 5 (stretch) | 0.5003 | 0.8367 | 2.818 | kOhm | extracted buffer |
| tswitch_leak | leakage of the off ATEST switch into TN in normal mode, ATEST at 0 V or VDD | at most 1 (stretch) | 0.00528 | 0.005994 | 0.0671 | nA | extracted buffer |
| overlap_window | the follower's tail handover, 10 to 90 %, lies inside the range where both pairs hold 90 % of the full tail | at least 1 | 0 | 1 | 1 | flag | extracted buffer |
| tedge_bbm | time the ATEST switch's guard and series gates are both off, on each TEST edge, 10 % of the swing from the off rail | at least 1 | 7.625 | 12.03 | 17.98 | ns | extracted buffer |
| settling_steps | slowest of the steps 0 to 255, 255 to 0, 0 to 127, 127 to 128 and 128 to 127 into 5 pF and 50 kOhm, to within 0.5 LSB of the final value | at most 1000 | 421.9 | 517.2 | 660.3 | ns | extracted buffer |
| model_dnl | the model's figure: worst \|DNL\| over 100 fixed-seed draws of the string's mismatch, with the model fitted to the block benches at the corner | at most 0.5 | 0.1098 | 0.1103 | 0.1124 | LSB | model |
| model_inl | the model's figure: worst endpoint \|INL\| over the same 100 draws of the string's mismatch | at most 1 | 0.7006 | 0.7006 | 0.8657 | LSB | model |
| model_settling | the model's figure: code 0 to 255 into 5 pF and 50 kOhm, to within 0.5 LSB of the final value | at most 1000 | 218.2 | 265.3 | 314.8 | ns | model |
| testmode_atest | whole DAC in test mode, driven by the sequencer's RTL through d_cosim: largest \|ATEST at STROBE - static ATEST\| over code 0 after its eight holds and codes 1 to 8 at the least hold | at most 0.5 | 2e-05 | 0.0001 | 0.00012 | LSB | extracted buffer |
| startup_level | worst \|OUT - (VREFL + code LSB)\| at the end of the six start-up cases | at most 12 | 0.1254 | 0.1254 | 1.419 | mV | extracted buffer |
<!-- end of characteristics -->

Notes to the table:
- dnl_mismatch and offset are fixed-seed mismatch runs at tt (16 and 32 samples).
- model_dnl and model_inl are the model's figures over 100 fixed-seed draws of the string's mismatch
  at each corner, too long a record for CI on transistors; the model is fitted at that corner to block
  benches on transistors, and its agreement with the transistors over the 256 codes is row
  model_agreement.
- The stretch rows are the project's own aims; transfer_gain and transfer_vos miss theirs at ff_hot
  (see Limitations).

### DAC characteristics

The figures every DAC datasheet gives, printed by the benches beside their rows: zero-code,
full-scale and gain errors from the `sweep` (OUT at the end of each 2 us hold), supply rejection
and output resistance from small signals on VDD and into OUT at code 128 (`psrr`), output noise at
code 128 (`noise`), the glitch at the major carries (`glitch`), the spectrum of a coherent
full-scale sine at 1 MHz updates (`spectrum`, the model's 1024 samples, 31 periods, and
`spectrum_check`, 64 samples on transistors at tt), and the power-down current and wake (`pd`).
Signed errors are printed as they fall; the least and greatest are over the corners.

<!-- figures: typed out by doc/datasheet_table.py, do not edit by hand -->
<!-- end of figures -->

The kit's poly resistors are behavioural and make no noise in ngspice's .noise, so the `noise`
bench puts the string's thermal noise back with a stand-in at tap 128 (4kT/R with R the string's
source resistance there); the follower's nulling resistor and the bias divider stay silent, and
the noise figures omit them. The noise is an estimate from .noise, as ngspice's devices are silent
in a transient.

## Transfer and linearity

![DNL](plots/gulch_string_dnl.png)

![INL](plots/gulch_string_inl.png)

DNL and INL against code from the `sweep` bench (each code held 2 us, OUT read at the end of the
hold), extracted buffer, made by `make plots` (doc/plots/datasheet_plots.py) on 2026-12-25 with the
circuits of this release: DNL 0.0006 LSB at tt; INL 0.0043 LSB at tt and 0.251 LSB at ff_hot, where the
P pair runs in triode near 0.2 V and the offset changes by about 1 mV over the range.

## Dynamic

![settling](plots/gulch_string_settling.png)

The `settle` bench at ss_hot (extracted buffer, same `make plots` run): code 0 to 255 in 322 ns and back
in 337 ns to 0.5 LSB, driven from real pin edges. The slowest of the steps 0-255-0-127-128-127 is the
project row settling_steps in the table.

![loop](plots/gulch_string_loop.png)

Loop gain and phase of the follower with 1.4 V in and 5 pF alone (`loop` bench, extracted buffer, same
run): phase margin 73.1 deg at tt and 63.1 deg at ff_hot, unity gain near 11 to 13 MHz.

## Modes and power-down

| PD | TEST | follower | OUT | ATEST path | string | VDD current |
|---|---|---|---|---|---|---|
| 0 | 0 | on | driven, 0.2 to 1.4 V | open; its guard holds the switch's middle at OUT | on | 115 uA at tt, code 255 (row idd) |
| 0 | 1 | parked | pulled to VSS | TN to ATEST | on | not read by a bench |
| 1 | 0 or 1 | parked | pulled to VSS | open | cut at VREFL and at VREFH | at most 0.47 uA (below) |

PD wins over TEST. In power-down the bias lines are grounded or held at VDD (VBN and VCN low, VBP and
VCP at VDD), VSW's divider is cut, the tree's drivers hold their levels, and the 5 uA on IBIAS still
flows into the pin's NMOS diode, from its own supply. The string and tree float down towards VSS.
PD may change at any time, with or without a code change; OUT is back within 0.5 LSB of its code
within the wake time below.

The `pd` bench (whole DAC, extracted buffer; `signoff sim signoff/gulch_string.toml pd`, commit
"Power-down leakage: logic PMOS off L = 0.15 um ...") holds PD high at code 255 for two 6 us holds,
TEST low and then high, and averages each current over the last 2 us of each hold; then PD falls at
codes 0, 128 and 255, and each wake is timed from PD's edge to OUT's last exit from a band of 0.5 LSB
round its final level. The worse of the two holds, and the slowest of the three wakes:

| figure | row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | unit |
|---|---|---|---|---|---|---|---|---|
| VDD current in power-down | pd_idd | at most 2 | 0.0017 | 0.0011 | 0.037 | 0.0015 | 0.470 | uA |
| current at VREFH, its size | pd_iref | at most 10 | 0.0097 | 0.0053 | 0.98 | 0.014 | 1.77 | nA |
| current into ATEST's 0 V source | pd_atest | at most 1 | 0.011 | 0.0097 | 0.047 | 0.012 | 0.049 | nA |
| PD falling to OUT within 0.5 LSB | pd_wake | at most 2 | 1.07 | 1.37 | 1.16 | 1.14 | 0.83 | us |

At ff_hot about 0.41 uA of the 0.47 uA is the follower's drawn core, whose park inverter keeps a PMOS
at L = 0.15 um (design notes, Power-down).

The `startup` bench (extracted buffer, same circuits) ramps VDD and the references from 0 in 1 us and
brings the 5 uA on at 2 us, then leaves the modes in the orders below; each case is timed from the
edge that ends it, and its level over the last 1 us of the 30 us run is held against the code's ideal (row startup_level,
at most 12 mV: 1.61 mV at worst, ff_hot, code 0). Time to 0.5 LSB, us:

| case | code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| power-up, TEST and PD low, from IBIAS's arrival | worst of 0, 128, 255 | 0.75 | 1.13 | 0.75 | 0.72 | 0.58 |
| power-up with TEST high, then TEST low | worst of 0, 128, 255 | 1.08 | 1.44 | 1.06 | 1.04 | 0.76 |
| power-up with PD high, then PD low | 255 | 1.08 | 1.41 | 1.06 | 1.04 | 0.77 |
| PD and TEST high; TEST low, then PD low | 128 | 1.08 | 1.44 | 1.09 | 0.98 | 0.83 |
| PD and TEST high; PD low, then TEST low | 0 | 0.88 | 1.20 | 0.90 | 0.83 | 0.66 |
| PD rising on the code change 127 to 128, then PD low | 128 | 1.15 | 1.46 | 1.19 | 0.99 | 0.84 |

## Test mode

With TEST high the follower is parked and the tree node reaches ATEST through a T-switch whose guard
follows OUT. A tester runs the ramp with the sequencer; the procedure, the sampling rule and the limits
are in "gulch-string: tester procedure for the test mode", shipped beside this datasheet.

Sequencer timing (10 MHz clock, L = 64 x 2^HOLD clocks, 6.4 us at HOLD = 0):

| event | timing |
|---|---|
| TEST to ramp start | two-flop synchroniser; the ramp starts on the third rising CLK edge after TEST rises, at code 0, with the HOLD that was set while TEST was low |
| code 0 | held 8 L; one STROBE, at the end of the eighth hold; none in the first seven |
| codes 1 to 255 | held L each, one STROBE each |
| STROBE | high for the second-last clock of each hold; the tester samples on its rising edge |
| D around STROBE | stable L - 2 clocks before its rising edge (8 L - 2 for code 0) and 2 clocks after |
| DONE | rises two clocks after the 256th STROBE; D stays 255 until TEST falls |
| whole ramp | 263 L clocks: 1.683 ms at HOLD = 0 |
| TEST low | D follows D_IN one clock later (registered) |

The sequencer through the kit's stock OpenROAD flow (sky130hd, slow and fast Liberty corners, 5 %
derate, 100 ns clock) and its self-checking bench are rows sequencer_* in the table; the whole DAC run
in test mode by the sequencer's RTL through d_cosim is row testmode_atest (codes 0 to 8, every corner).
`make testmode-ramp` reads all 256 codes that way at ss_hot, outside CI: on 2026-12-25 (extracted
buffer) ATEST at each of the 256 STROBEs sat within 0.0057 LSB of the same code's static level (worst
near code 155), the STROBEs' codes matched, and the endpoint INL of the samples read 0.258 LSB.

## Views shipped

| view | file | notes |
|---|---|---|
| schematic | `spice/gulch_string.spice` and one file a block | ngspice, sky130A devices with junction areas; string and tree typed out by `spice/gen_*.tcl` |
| layout | `layout/gs_buffer.tcl` | the follower's core only, in Magic (`make layout`); DRC and LVS clean in the buffer's own configuration; about 112 x 113 um (12697 um², reported only) |
| model | `model/gs_dac.va` | Verilog-A for OpenVAF, same pins as the top level; no events |
| logic | `rtl/gs_sequencer.sv` | synthesisable SystemVerilog |
| flow | `flow/` | the sequencer's stock OpenROAD flow script and constraints |

The model's parameters, each from a block bench at the corner (`benches/model.tcl`):

| parameter | meaning | from |
|---|---|---|
| e0 .. e255 | tap error of each code, LSB | string, tree and off ATEST switch, each code held 1 us |
| offset, gain | the follower's straight line over the 256 levels | follower over a 256-step staircase |
| bandwidth | small-signal corner of the output node | a 4 LSB step, settling time matched |
| slew_rise, slew_fall | bound of the output node's charging current | 0 to 255 and back, settling time matched |
| rstring | VREFH to VREFL | the string's reference current |
| rtest, rout, ropen, rbias | test path, output, ATEST in normal mode and the string and ATEST in power-down, IBIAS pin | fixed, not fitted |

## Limitations

- Row overlap_window (the project's, not the specification's): at ss_cold the handover window does not
  lie inside the range where both pairs hold 90 % of the tail; the specification's overlap row is met.
- The project's stretch aims for the follower's incremental gain and offset change miss at ff_hot.
- At the crossing ff devices, 1.62 V, 125 C the off tree gates and ATEST switch leak more than the
  project's budgets (design notes); the sweep there still meets the specification's DNL.
- Only the follower's core is drawn; the string, tree, bias and ATEST switch are schematics with
  estimated wire loads.
