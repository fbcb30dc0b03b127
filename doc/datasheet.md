# gulch-string datasheet

8-bit voltage-output resistor-string DAC for SKY130, with a test mode that brings the string out
apart from the buffer, and a code-ramp sequencer for the tester.

- 256 res_high_po units of about 300 ohm (0.6 % mismatch) between VREFL (0.2 V) and VREFH (1.4 V):
  1 LSB = 4.6875 mV, monotonic by construction; code k gives VREFL + k LSB.
- Eight-level lvt transmission-gate tree, Gray-coded and reflected, so that a unit code step switches
  one level and the major carry is quiet; complementary-input two-stage Miller follower whose tail
  current is handed from the P pair to the N pair over some 230 mV of input, so the two pairs' offset
  step spreads over many codes.
- Drives 5 pF in parallel with 50 kOhm; settles full scale in under 1 us at every corner.
- One supply, 1.62 to 1.98 V, -40 to 125 C; about 115 uA at tt.
- TEST parks the follower and routes the tree node to ATEST; the sequencer (SystemVerilog) ramps the
  code with a STROBE a code for the tester.
- PD powers the part down: under 0.5 uA from VDD at every corner, the string cut at both ends, and
  back within 0.5 LSB in under 1.5 us.

Every figure below names its run and its tag: **model** (the Verilog-A model), **schematic** (SPICE
netlists with junction areas; the bias block's and the ATEST switch's with estimated wire loads),
**extracted buffer** (the follower's drawn core, extracted with capacitance only, with the other blocks
it needs as schematics), **extracted buffer, string and tree** (the follower's core and the tree
extracted with capacitance only, the string with wire resistance too, the bias block and ATEST switch
as schematics), or **extracted tree** (the tree alone, capacitance only). The kit's models are used
throughout (sky130A, ngspice 45).

## Pins

| pin | type | description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | also the substrate |
| VREFH | analog in | top of the string, 1.4 V, through a PMOS switch; the string draws about 16 uA (76.6 kOhm at tt), nothing in power-down |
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
From the second clean-clone CI run of this release (commit b57028b, "Sweep's time-out from its first clean-clone CI run with the model beside it ...", 2026-12-26; the first, of commit 7a1403c, read the same figures). Least and greatest are over the corners of the row (the worst sample for a
mismatch row); typical is tt where the row is read there.

| row | what | limit | least | typical (tt) | greatest | unit | tag |
|---|---|---|---|---|---|---|---|
| dnl | \|DNL\|, buffered output, all 256 codes, transistors | at most 0.5 | 0.006776 | 0.007005 | 0.01811 | LSB | extracted buffer, string and tree |
| dnl_mismatch | \|DNL\|, buffered output, all 256 codes, fixed-seed mismatch run | at most 0.5 | 0.01517 | - | 0.03126 | LSB | extracted buffer, string and tree |
| inl | endpoint \|INL\|, buffered output, all 256 codes, transistors | at most 1.0 | 0.008928 | 0.008928 | 0.2049 | LSB | extracted buffer, string and tree |
| offset | \|output - 0.8 V\| at code 128, untrimmed, fixed-seed mismatch run | at most 12 | 0.0183 | - | 4.936 | mV | extracted buffer, string and tree |
| settling | code 0 to 255 into 5 pF and 50 kOhm, to within 0.5 LSB of the final value | at most 1000 | 239.2 | 271.1 | 380.3 | ns | extracted buffer, string and tree |
| phase_margin | buffer loop phase margin as a follower, 5 pF load, inputs 0.2, 0.8 and 1.4 V | at least 50 | 62.96 | - | 96.67 | deg | extracted buffer, string and tree |
| atest_inl | endpoint \|INL\| at ATEST with TEST high, into 100 MOhm and 20 pF, all 256 codes | at most 0.5 | 0.02846 | 0.04289 | 0.1653 | LSB | extracted buffer, string and tree |
| idd | VDD current at code 255 into 50 kOhm, bench reference and bias currents excluded | at most 200 | 115.3 | 115.3 | 115.3 | uA | extracted buffer, string and tree |
| overlap | input range where both complementary pairs conduct (at least one LSB wide) | at least 4.6875 | 94.07 | 529.9 | 1046 | mV | extracted buffer |
| dnl_mismatch_stretch | \|DNL\| over the mismatch run, stretch goal | at most 0.25 (stretch) | 0.01517 | - | 0.03126 | LSB | extracted buffer, string and tree |
| settling_stretch | code 0 to 255 settling, stretch goal | at most 500 (stretch) | 239.2 | 271.1 | 380.3 | ns | extracted buffer, string and tree |
| monotonic | rising steps of the buffered output over the 256-code sweep | at least 255 | 255 | 255 | 255 | steps | extracted buffer, string and tree |
| ramp | \|DNL\| of the buffered output sampled in a transient that holds each code for 1 us | at most 0.5 | 0.007774 | 0.007774 | 0.007774 | LSB | extracted buffer, string and tree |
| startup | after VDD rises, and after TEST falls, OUT within 0.5 LSB of its final value | at most 10 | 0.7636 | 1.076 | 1.394 | us | extracted buffer, string and tree |
| model_agreement | largest \|model - transistors\| over all 256 output codes at the same corner, the transistors' levels from the sweep's own run | at most 0.25 | 0.006187 | 0.006187 | 0.156 | LSB | model and extracted buffer, string and tree |
| sequencer_bench | self-checking bench of the code-ramp sequencer | at most 0 | 0 | 0 | 0 | failures | RTL |
| sequencer_reset | sequencer outputs unknown after reset, in Icarus | at most 0 | 0 | 0 | 0 | outputs | RTL |
| sequencer_setup | worst setup slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 77.64 | 77.64 | 77.64 | ns | routed sequencer |
| sequencer_hold | worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 0.099 | 0.099 | 0.099 | ns | routed sequencer |
| sequencer_route | detailed-route violations of the sequencer | at most 0 | 0 | 0 | 0 | violations | routed sequencer |
| transfer_gain | least incremental gain 1/(de/dvin) of the closed follower over 0.2 to 1.4 V with 50 kOhm and 5 pF: loop gain and the offset's change with input together | at least 70 (stretch) | 34.88 | 76.58 | 76.58 | dB | extracted buffer |
| loop_gain | the follower's open-loop gain at 10 Hz, loop opened between OUT and INN, at inputs of 0.2, 0.8 and 1.4 V | at least 70 (stretch) | 72.1 | - | 91.73 | dB | extracted buffer, string and tree |
| gain_margin | the follower's open-loop gain margin, -\|T\| where its phase first falls through -180 degrees, loop opened between OUT and INN, 5 pF with and without 50 kOhm, the worse; at least the attenuation at 1 GHz where the phase stays above -180 degrees and \|T\| falls there | at least 10 (stretch) | 7.899 | - | 22.93 | dB | extracted buffer, string and tree |
| closed_margin | the closed follower's answer at its own input, 5 pF with and without 50 kOhm: its damping where the phase reaches -90 degrees, read as a second-order loop's phase margin, with a kick that must die away | at least 50 (stretch) | 48.3 | - | 81.85 | deg | extracted buffer, string and tree |
| transfer_vos | change of the follower's systematic offset over 0.2 to 1.4 V | at most 0.3 (stretch) | 0.02869 | 0.02869 | 1.043 | mV | extracted buffer |
| tswitch_ron | ATEST switch resistance, TN to ATEST, test mode, 0.2 to 1.4 V | at most 5 (stretch) | 0.4165 | 0.7509 | 4.556 | kOhm | extracted buffer |
| tswitch_leak | leakage of the off ATEST switch into TN in normal mode, ATEST at 0 V or VDD | at most 1 (stretch) | 0.00954 | 0.0108 | 0.04813 | nA | extracted buffer |
| overlap_window | the follower's tail handover, 10 to 90 %, lies inside the range where both pairs hold 90 % of the full tail | at least 1 | 0 | 1 | 1 | flag | extracted buffer |
| tedge_bbm | time the ATEST switch's guard and series gates are both off, on each TEST edge, 10 % of the swing from the off rail | at least 1 | 7.745 | 12.31 | 18.6 | ns | extracted buffer |
| settling_steps | slowest of the steps 0 to 255, 255 to 0, 0 to 127, 127 to 128 and 128 to 127 into 5 pF and 50 kOhm, to within 0.5 LSB of the final value | at most 1000 | 239.2 | 271.1 | 380.3 | ns | extracted buffer, string and tree |
| glitch_impulse | largest area of OUT outside the band between its values before and after the step, steps 127 to 128, 63 to 64 and 191 to 192 and back, into 5 pF and 50 kOhm | at most 2 | 0.001 | 0.01288 | 0.02508 | nV*s | extracted buffer, string and tree |
| glitch_peak | largest excursion of OUT outside that band over the same six steps | at most 4 | 0.07867 | 0.2503 | 0.3833 | LSB | extracted buffer, string and tree |
| model_dnl | the model's figure: worst \|DNL\| over 100 fixed-seed draws of the string's mismatch, with the model fitted to the block benches at the corner | at most 0.5 | 0.02847 | 0.03013 | 0.03213 | LSB | model |
| model_inl | the model's figure: worst endpoint \|INL\| over the same 100 draws of the string's mismatch | at most 1 | 0.1682 | 0.1682 | 0.2487 | LSB | model |
| model_settling | the model's figure: code 0 to 255 into 5 pF and 50 kOhm, to within 0.5 LSB of the final value | at most 1000 | 206.7 | 233.2 | 298.1 | ns | model |
| sndr | the model's figure: SNDR of a coherent full-scale sine, 1024 samples at 1 MHz updates, 31 periods, OUT read before each update | at least 48 (stretch) | 49.87 | 49.96 | 49.96 | dB | model |
| spectrum_agreement | \|SNDR of the model - SNDR of the whole DAC on transistors\| for a 64-sample coherent sine at 1 MHz updates; the transistor record is run at tt alone for its time, and checks the model's spectrum | at most 1 | 0.002564 | 0.002564 | 0.002564 | dB | model and extracted buffer, string and tree |
| testmode_atest | whole DAC in test mode, driven by the sequencer's RTL through d_cosim: largest \|ATEST at STROBE - static ATEST\| over code 0 after its eight holds and codes 1 to 8 at the least hold | at most 0.5 | 1.434e-05 | 3.29e-05 | 7.62e-05 | LSB | extracted buffer, string and tree |
| psrr | rejection of VDD at OUT at 10 Hz, code 128, 5 pF and 50 kOhm on OUT | at least 50 (stretch) | 58.28 | 60.34 | 60.34 | dB | extracted buffer, string and tree |
| noise | output noise at code 128 from 10 Hz to 1 MHz, rms, with a stand-in for the string's thermal noise (the kit's poly resistors are silent in .noise) | at most 200 (stretch) | 52.3 | 59.6 | 75.3 | uV | extracted buffer, string and tree |
| startup_level | worst \|OUT - (VREFL + code LSB)\| at the end of the ten start-up cases | at most 12 | 0.4907 | 0.4907 | 1.827 | mV | extracted buffer, string and tree |
| test_idd | VDD current in test mode, TEST high and PD low, codes 255 and 0, ATEST into 100 MOhm and 20 pF, averaged over the last 5 us of each 10 us hold once settled; the worse | at most 2 | 0.002245 | 0.003443 | 0.5266 | uA | extracted buffer, string and tree |
| pd_idd | VDD current in power-down at code 255, TEST low and high, averaged over the last 2 us of each 6 us hold; the worse | at most 2 | 0.001431 | 0.002167 | 0.523 | uA | extracted buffer, string and tree |
| pd_iref | size of the current at VREFH in power-down, the worse of TEST low and high | at most 10 | 0.00132 | 0.002402 | 0.7804 | nA | extracted buffer, string and tree |
| pd_atest | current into the tester's 0 V source on ATEST in power-down, the worse of TEST low and high | at most 1 | 0.02592 | 0.02881 | 0.1312 | nA | extracted buffer, string and tree |
| pd_wake | PD falling to OUT within 0.5 LSB of its final level, codes 0, 128 and 255, the slowest | at most 2 | 0.7655 | 1.06 | 1.382 | us | extracted buffer, string and tree |
<!-- end of characteristics -->

Notes to the table:
- tree_ron and tree_leak read 16 codes chosen where the 256-code record peaks at each corner;
  `make tree-record` reads all 256 (design notes, tree rows at 16 codes).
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
From the second clean-clone CI run of this release (commit b57028b, "Sweep's time-out from its first clean-clone CI run with the model beside it ...", 2026-12-26; the first, of commit 7a1403c, read the same figures), the same runs as the table above; a blank is a corner where the bench
does not run.

| figure | bench | least | typical (tt) | greatest | unit | tag |
|---|---|---|---|---|---|---|
| zero-code error, OUT at code 0 against VREFL | `sweep` | -0.06485 | 0.1047 | 0.3898 | LSB | extracted buffer, string and tree |
| full-scale error, OUT at code 255 against VREFL + 255 LSB | `sweep` | -0.1729 | -0.07563 | -0.01525 | LSB | extracted buffer, string and tree |
| gain error, (OUT(255) - OUT(0)) against 255 LSB | `sweep` | -0.1589 | -0.07071 | -0.04237 | % | extracted buffer, string and tree |
| PSRR at 10 Hz, code 128 | `psrr` | 58.28 | 60.34 | 60.34 | dB | extracted buffer, string and tree |
| PSRR at 10 kHz, code 128 | `psrr` | 42.76 | 45.11 | 47.03 | dB | extracted buffer, string and tree |
| PSRR at 1 MHz, code 128 | `psrr` | 6.61 | 7.784 | 9.018 | dB | extracted buffer, string and tree |
| output resistance at 10 Hz, code 128 | `psrr` | 1.131 | 1.327 | 2.436 | Ohm | extracted buffer, string and tree |
| output noise density at 1 kHz, code 128 | `noise` | 278.4 | 322.5 | 405.3 | nV/rtHz | extracted buffer, string and tree |
| output noise density at 100 kHz, code 128 | `noise` | 56.52 | 64.44 | 81.09 | nV/rtHz | extracted buffer, string and tree |
| output noise, 10 Hz to 1 MHz, code 128 | `noise` | 52.3 | 59.6 | 75.3 | uV rms | extracted buffer, string and tree |
| glitch impulse, worst of 127/128, 63/64, 191/192 both ways | `glitch` | 0.001 | 0.01288 | 0.02508 | nV s | extracted buffer, string and tree |
| glitch peak, the same steps | `glitch` | 0.07867 | 0.2503 | 0.3833 | LSB | extracted buffer, string and tree |
| glitch impulse at 127/128 both ways, D7 0.5 ns early or late | `glitch` | 0.0002899 | 0.0002899 | 1.051 | nV s | extracted buffer, string and tree |
| glitch peak, the same skewed steps | `glitch` | 0.02352 | 0.02352 | 3.693 | LSB | extracted buffer, string and tree |
| SNDR, full-scale sine at 1 MHz updates, 1024 samples | `spectrum` | 49.87 | 49.96 | 49.96 | dB | model |
| SFDR, the same record | `spectrum` | 65.78 | 65.78 | 65.78 | dB | model |
| effective bits, (SNDR - 1.76 dB) / 6.02 dB | `spectrum` | 7.992 | 8.007 | 8.007 | bits | model |
| SNDR of a 64-sample record on transistors | `spectrum_check` | 48.17 | 48.17 | 48.17 | dB | model and extracted buffer, string and tree |
| SNDR of the same record on the model | `spectrum_check` | 48.17 | 48.17 | 48.17 | dB | model and extracted buffer, string and tree |
| VDD current in power-down, code 255, TEST low and high | `pd` | 0.001431 | 0.002167 | 0.523 | uA | extracted buffer, string and tree |
| wake from power-down to 0.5 LSB, codes 0, 128, 255 | `pd` | 0.7655 | 1.06 | 1.382 | us | extracted buffer, string and tree |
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
hold), extracted buffer with the string and tree as schematics, made by `make plots`
(doc/plots/datasheet_plots.py) on 2026-12-25, before the string and tree were drawn, and not made
again since: DNL 0.00017 LSB at tt; INL 0.0044 LSB at tt and 0.192 LSB at ff_hot, where the P pair runs
in triode near 0.2 V and the offset changes by about 1 mV over the range (zero-code error +0.37 LSB
there). With the string and tree drawn (the CI runs, table above) the sweep reads 0.0070 LSB of DNL
and 0.0089 LSB of INL at tt, 0.018 and 0.205 LSB at ff_hot: the string's row turns add 2.2 ohm to a
300 ohm unit every 16 codes.

The drawn string, tree and pair each have a configuration of their own (second CI run of this
release, commit 1285017, every one SIGNOFF PASS with DRC and LVS clean):

| row | what | limit | least | tt | greatest | unit | tag |
|---|---|---|---|---|---|---|---|
| string_inl | endpoint \|INL\| of the string's 256 taps at DC, no mismatch | at most 0.05 | 0.0053 | 0.0062 | 0.0074 | LSB | extracted string, with wire resistance |
| string_dnl | \|DNL\| of the same taps | at most 0.05 | 0.0056 | 0.0067 | 0.0079 | LSB | extracted string, with wire resistance |
| tree_leak | off-gate leakage into the selected path, 16 codes, the top taps among them | at most 2 | 0.051 | 0.059 | 1.59 | nA | extracted tree |
| tree_ron | tap-to-TN path resistance, the same codes | at most 40 (stretch) | 4.63 | 8.03 | 39.5 | kOhm | extracted tree |
| pair_ron | path from the selected tap's landing to TN, the drawn string feeding the taps, the same codes | at most 40 | 4.63 | 8.03 | 39.5 | kOhm | extracted pair (capacitance only) |

## Dynamic

![settling](plots/gulch_string_settling.png)

The `settle` bench at ss_hot (extracted buffer, string and tree schematics, same `make plots` run): code 0 to 255 and back, the
slower of the two in 336 ns to 0.5 LSB, driven from real pin edges. The slowest of the steps 0-255-0-127-128-127 is the
project row settling_steps in the table.

![loop](plots/gulch_string_loop.png)

Loop gain and phase of the follower with 1.4 V in and 5 pF alone (`loop` bench, extracted buffer,
string and tree schematics, same run): phase margin 73.0 deg at tt and 62.9 deg at ff_hot, unity gain near 11 to 16 MHz.

The same bench prints the open loop's gain margin, -|T| where its phase falls through -180 degrees,
the worse of 5 pF alone and with 50 kOhm (project stretch row gain_margin, at least 10 dB; `signoff sim
signoff/gulch_string.toml loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, commit "Glitch,
loop and supply benches: data-bit skew, gain margin and test-mode current ...", extracted buffer):

| input | tt | ss_cold | ss_hot | ff_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| 0.2 V | 19.9 | 17.5 | 19.2 | 19.5 | 22.9 | dB |
| 0.8 V | 13.4 | 11.1 | 13.5 | 14.2 | 16.6 | dB |
| 1.4 V | 9.91 | 7.82 | 11.3 | 8.97 | 12.4 | dB |

The phase crosses -180 degrees at 37 to 65 MHz, with 50 kOhm the worse load everywhere.

**Glitch against data-bit skew.** The glitch figures in the tables above assume D0..D7 switching
together. The `glitch` bench also reads the carry 127 to 128 and back with D7 ahead of D0..D6 and
behind them (`signoff sim signoff/gulch_string.toml glitch --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--at skew=0,0.1n,0.2n,0.3n,0.5n --samples 0`, same commit, extracted buffer, string and tree
schematics, before the tree was drawn and its drivers of levels 1 to 3 resized; not repeated since);
worst of the four skewed steps:

| skew | tt | ss_cold | ss_hot | ff_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| 0, 0.1, 0.2 ns | at most 0.0001 / 0.023 | at most 0.0024 / 0.077 | at most 0.0001 / 0.052 | at most 0.0001 / 0.019 | at most 0.0001 / 0.110 | nV s / LSB |
| 0.3 ns | 0.0001 / 0.027 | 0.0023 / 0.078 | 0.0001 / 0.050 | 1.17 / 5.99 | 1.23 / 3.09 | nV s / LSB |
| 0.5 ns | 2.15 / 6.72 | 1.10 / 5.31 | 1.57 / 5.05 | 2.52 / 12.7 | 2.27 / 6.21 | nV s / LSB |

The glitch rows (2 nV s, 4 LSB) hold with up to 0.2 ns of skew between the D pins at every corner;
0.3 ns misses at ff_cold, and 0.5 ns (the bench's printed skew_impulse_nvs and skew_peak_lsb, 0.5 ns
by default) passes a whole code at every corner. With the string and tree drawn, the CI runs' 0.5 ns
figures are 1.05 nV s at worst (ff_hot) and 3.69 LSB (ff_cold). Drive D0..D7 from one register with
matched routing, as the sequencer does.

## Modes and power-down

| PD | TEST | follower | OUT | ATEST path | string | VDD current |
|---|---|---|---|---|---|---|
| 0 | 0 | on | driven, 0.2 to 1.4 V | open; its guard holds the switch's middle at OUT | on | 115 uA at tt, code 255 (row idd) |
| 0 | 1 | parked | pulled to VSS | TN to ATEST | on | at most 0.53 uA (ff_hot), a few nA at tt (row test_idd; CI runs, string and tree drawn) |
| 1 | 0 or 1 | parked | pulled to VSS | open | cut at VREFL and at VREFH | at most 0.52 uA (row pd_idd; CI runs, string and tree drawn) |

PD wins over TEST. In power-down the bias lines are grounded or held at VDD (VBN and VCN low, VBP and
VCP at VDD), VSW's divider is cut, the tree's drivers hold their levels, and the 5 uA on IBIAS still
flows into the pin's NMOS diode, from its own supply. The string and tree float down towards VSS.
PD may change at any time, with or without a code change; OUT is back within 0.5 LSB of its code
within the wake time below.

The `pd` bench (whole DAC, extracted buffer, string and tree schematics; `signoff sim
signoff/gulch_string.toml pd`, commit "Power-down leakage: logic PMOS off L = 0.15 um ..."; with the
string and tree drawn the CI runs read the rows as in the table above) holds PD high at code 255 for two 6 us holds,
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

In test mode (TEST high, PD low) the `supply` bench (whole DAC, extracted buffer; `signoff sim
signoff/gulch_string.toml supply --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, commit "Glitch,
loop and supply benches: data-bit skew, gain margin and test-mode current ...") raises TEST after its
normal-mode window, lets ATEST go to a 100 MOhm and 20 pF meter, and averages VDD's current over the
last 5 us of a 10 us hold at code 255 and then at code 0, each checked settled. The worse of the two
(project row test_idd, at most 2 uA at every corner):

| figure | row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | unit |
|---|---|---|---|---|---|---|---|---|
| VDD current in test mode, codes 255 and 0 | test_idd | at most 2 | 0.0033 | 0.0019 | 0.056 | 0.0028 | 0.500 | uA |

The parked follower and bias draw only leakage from VDD (the 5 uA on IBIAS comes from its own supply,
the string from its references); at tt and the cold corners the figure is a few nA, at the
resolution of the transient.

The `startup` bench (extracted buffer, string and tree schematics, same circuits; with them drawn the
CI runs read the rows as in the table above) ramps VDD and the references from 0 in 1 us and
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
VDD's current while TEST is high and PD low is row test_idd: at most 0.53 uA (ff_hot, CI runs) and a few nA at
tt, codes 255 and 0 (Modes and power-down, above); the tester's budget needs no more than that, besides
the 5 uA on IBIAS and the string's current from VREFH (about 16 uA).
`make testmode-ramp` reads all 256 codes that way at ss_hot, outside CI. Run once on the commit
"README: make test runs the configurations side by side ..." (Gray-coded tree, 300 ohm string unit,
power-down; extracted buffer, the other blocks schematic), it took 70.9 CPU-minutes on one core (1 h 11 min
of wall time on a machine running seven other simulations). ATEST at each of the 256 STROBEs sat within
0.0061 LSB of the same code's static level (worst at code 227; every other code within 0.0009 LSB), the
STROBEs' codes matched, and the samples' endpoint INL read 0.152 LSB and DNL 0.0028 LSB (static levels:
INL 0.152 LSB).

## Views shipped

| view | file | notes |
|---|---|---|
| schematic | `spice/gulch_string.spice` and one file a block | ngspice, sky130A devices with junction areas; string and tree typed out by `spice/gen_*.tcl` |
| layout | `layout/gs_buffer.tcl`, `gs_string.tcl`, `gs_tree.tcl`, `gs_pair.tcl` | the follower's core (about 112 x 113 um, 12697 um²), the string (119,681 um²) and the tree (187,967 um²) in Magic (`make layout`), each DRC and LVS clean in its own configuration, and the two placed together as the pair (234,031 um²), DRC and LVS clean; areas reported only; the bias block, the ATEST switch and the top level are not drawn |
| model | `model/gs_dac.va` | Verilog-A for OpenVAF, same pins as the top level; no events |
| logic | `rtl/gs_sequencer.sv` | synthesisable SystemVerilog |
| flow | `flow/` | the sequencer's stock OpenROAD flow script and constraints |

The model's parameters, each from a block bench at the corner (`benches/model.tcl`):

| parameter | meaning | from |
|---|---|---|
| e0 .. e255 | tap error of each code, LSB | operating points of the string, tree and off ATEST switch at 37 codes (4 below 0 C) |
| offset, gain | the follower's straight line over the 256 levels | follower over a 256-step staircase |
| bandwidth | small-signal corner of the output node | a 4 LSB step, settling time matched |
| slew_rise, slew_fall | bound of the output node's charging current | 0 to 255 and back, settling time matched |
| rstring | VREFH to VREFL | the string's reference current |
| rtest, rout, ropen, rbias | test path, output, ATEST in normal mode and the string and ATEST in power-down, IBIAS pin | fixed, not fitted |

## Limitations

- Row overlap_window (the project's, not the specification's): at ss_cold the handover window does not
  lie inside the range where both pairs hold 90 % of the tail; the specification's overlap row is met.
- The project's stretch aims for the follower's incremental gain and offset change miss at ff_hot.
- At the crossing ff devices, 1.62 V, 125 C the off tree gates leak 7.3 nA into the path against the
  project's 2 nA (the ATEST switch now meets its 1 nA); the sweep there still meets the
  specification's DNL. The closed follower is stable there (66.5 degrees read from its closed-loop
  answer). In power-down there, the switch at VREFH, held off by only 0.22 V, passes more than the
  pd_iref row's 10 nA, and so it does with typical devices at 1.62 V and 125 C.
- The closed follower's answer at ss_cold with 1.4 V in reads as a second-order margin of 48 degrees
  (0.9 dB of peaking) against the project's 50: the open loop has 7 to 9 dB of gain margin there,
  though its phase margin reads over 80 degrees (design notes, closed-loop margin).
- The glitch figures hold with the D pins switching within 0.2 ns of each other; with 0.5 ns of skew
  the major carry reads up to 1.05 nV s and 3.69 LSB with the string and tree drawn (2.52 nV s and
  12.7 LSB on the schematics; Dynamic, glitch against data-bit skew). A
  register of D on a load edge is weighed in the design notes, not built.
- The open loop's gain margin with 1.4 V in reads 7.9 dB at ss_cold, 9.1 dB at ff_cold and 9.99 dB at tt
  in the step-6 CI runs (string and tree drawn)
  against the project's stretch aim of 10 dB (Dynamic).
- The noise figures are estimates from .noise with a stand-in for the string's thermal noise; the
  kit's poly resistors are silent in ngspice, so the follower's nulling resistor and the VSW divider
  are left out.
- The follower's core, the string and the tree are drawn; the bias block and the ATEST switch are
  schematics with estimated wire loads, and the top level's wiring is not drawn yet.
