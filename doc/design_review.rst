Design review
=============

The plan's review found R1 to R11 before any circuit existed, a second review of the plan
added S1 and S2, a review of the first circuit added R12 to R14, a review of the signed-off
part and of the plan for power-down and layout added R15 to R20, a review of that part and of
the plan for the drawn string and tree added R21 to R32, a review of the drawn string and tree
added R33 to R42, and a reading of the tester procedure added P1. Each row gives the failing
case in short, its severity, the fix (or the reason for none), the run and the figure that shows
it. R34 to R42 are the plan of the steps to come and get their rows when they are built.

"CI run" in a row is the clean-clone run of ``.ci/run`` recorded in the README (commit
87636b6, "Time-outs at three times each bench's longest run ..."): ``signoff run
signoff/gulch_string.toml`` and ``signoff run signoff/gs_buffer.toml``, every figure re-read from
its run folders, with the buffer core extracted (capacitance only) and the other blocks as
schematics. A figure from any other run names its command and commit. The failing cases keep
the figures that the review found.

"Step-6 CI runs" are the two clean-clone runs of ``.ci/run`` of the step that drew the string and
the tree (README, CI time): commit fb235be, and commit 1285017, which changed only time-outs, the
drawn blocks' configurations' share of the cores and where the tree's rows are read. They hold the
buffer, the string (with wire resistance) and the tree extracted; rows R19, R25, R28, R30 and R31
cite them.

"Step-7 CI runs" are the two clean-clone runs of ``.ci/run`` with the model beside the sweep
(README, CI time): commit 7a1403c, and commit b57028b, which changed only the sweep's time-out and
documents. They hold the same extracted blocks; row R33 cites them. A third, of commit 626ddf9
with every time-out at three times its run in those two, read the same figures, and so did a
fourth, of commit fcfdbc8, and a fifth, of commit 1e4db04.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run
     - Figure and status
   * - R1
     - P-pair offset 2.3 times the plan's at W·L = 20 um²
     - high
     - P devices 108 um² a side, N devices 30 um² a side (four each)
     - ``offset``, 32 fixed-seed samples at tt, CI run
     - worst 3.99 mV of 12 (tt sample 15); shown
   * - R2
     - handover outside both pairs' range at ss_cold
     - high
     - four-device switch; VSW from a poly divider at 0.49 VDD, cut when parked (a P-pair
       replica was tried first, see the design notes)
     - ``overlap`` at five corners, CI run
     - common range 94.1 mV at ss_cold (row at least 4.69 mV), window inside it at tt,
       ss_hot, ff_cold and ff_hot; at ss_cold the window misses after three recorded
       attempts (row overlap_window, out of reach, pending)
   * - R3
     - no point to open the follower's loop
     - medium
     - INN port, OUT to INN drawn in the top level
     - ``loop`` at 0.2, 0.8 and 1.4 V, five corners, CI run
     - see R12; shown
   * - R4
     - PARK and PARKB had no driver
     - high
     - TEST is one wire, each block makes its own complement
     - ``sweep`` (TEST low), ``atest`` (TEST high), five corners, CI run
     - DNL 0.0176 LSB worst (ff_hot), ATEST INL 0.151 LSB worst (ss_hot); shown
   * - R5
     - buffer benches fed by ideal biases
     - medium
     - ``loop`` and ``overlap`` take their biases from gs_bias fed by 5 uA
     - ``loop``, ``overlap`` decks as run in the CI run
     - no ideal bias in either deck; shown
   * - R6
     - regular-Vt tree gates open at mid-rail when cold
     - high
     - lvt gates at every level sized for R_on
     - ``tree`` at five corners (16 codes, see R29), CI run
     - path 37.6 kOhm at ss_cold, leakage 1.61 nA at ff_hot (schematic); shown
   * - R7
     - ATEST sampled before it settles
     - high
     - least hold 6.4 us, code 0 held 8 holds, STROBE at the end of a hold
     - ``testmode`` at five corners (the sequencer's RTL through d_cosim, codes 0 to 8), CI
       run; ``make testmode-ramp`` at ss_hot (all 256 codes), outside CI, commit 1d7c394 (see R26)
     - testmode 0.00007 LSB worst (ss_cold); all 256 codes at ss_hot: within 0.0061 LSB of the
       static level at each STROBE (worst at code 227), extracted buffer; shown
   * - R8
     - guard leakage in test mode and TEST-edge overlap
     - medium
     - small guard, break-before-make drivers
     - ``atest``, ``tswitch``, ``tedge`` at five corners, CI run
     - ATEST INL 0.151 LSB worst (ss_hot); switch leakage 0.048 nA at ss_hot; both gates off
       7.7 ns at least (ff_cold) on each TEST edge; shown
   * - R9
     - start-up cases missed
     - medium
     - power-up with TEST low and high, IBIAS late, wake, at codes 0, 128 and 255
     - ``startup`` at five corners (ten cases), CI run
     - worst 1.38 us at ss_cold; shown
   * - R10
     - buffer nonlinearity beyond a linear model
     - medium
     - loop gain 70 dB and offset change 0.3 mV as aims
     - ``transfer`` and ``loop`` at five corners; ``model`` at five corners (the Verilog-A
       model, whose follower is offset and gain alone, against the whole DAC on transistors);
       CI run
     - loop gain 72.1 dB worst (ff_hot, 0.2 V); incremental gain 34.9 dB and offset change 1.04 mV
       miss the aims at ff_hot (stretch rows, pending after three attempts); the linear follower
       of the model still agrees with the transistors within 0.157 LSB over the 256 codes at
       worst (ff_hot, row model_agreement, 0.25 LSB), so the nonlinearity left is inside the
       model's budget
   * - R11
     - the 256 us ramp may pass the CI time
     - low
     - save OUT only, record the run's time
     - ``ramp`` at tt, CI run
     - DNL 0.00017 LSB; 4.7 minutes in the CI run's folder; shown
   * - R12
     - phase margin read with 50 kOhm on OUT and the loop broken by 1 TH and 1 TF: 46.2 deg
       at ff_hot and 1.4 V with 5 pF alone and a series break
     - high
     - the loop bench breaks the loop with a series source, holds the real string and tree
       at INP and reads both loads, printing the worse; nulling resistor l = 16 to 32 um,
       Miller MIM 27 to 29 um square
     - ``loop`` at five corners and three inputs, both loads, in both configurations, CI run
     - 62.9 deg worst (ff_hot, 1.4 V, 5 pF alone) on the extracted buffer, in both
       configurations; 46.2 deg before the fix (the failing case, schematic); shown
   * - R13
     - settling read only where TN is fastest: 0 to 127 took 653 ns and 127 to 128 580 ns at
       ss_hot; VSW kicked 180 mV by full-scale steps
     - high
     - the settle bench steps 0 to 255 and back, 0 to 127, 127 to 128 and back, held by the
       project row settling_steps at 1000 ns; the loop bench takes TN's real source; the
       handover switch shrunk to L = 0.35 um with the same W/L
     - ``settle`` at five corners, CI run
     - worst step and 0 to 255 and back both 380 ns (ss_cold); VSW moves at most 62 mV
       (ff_cold); shown
   * - R14
     - a start-up that sticks at a wrong level still reports a time
     - medium
     - each case compares OUT at its end with the code's ideal voltage; a case more than
       12 mV away fails the figure
     - ``startup`` at five corners, CI run; known-answer case ``startup_wrong_level``
     - worst level error 1.71 mV (ff_hot) (row startup_level); shown
   * - S1
     - the number of STROBEs in the eight holds of code 0 is undefined
     - high
     - exactly 256 STROBEs, one a code, none in the first seven holds of code 0, a defined
       sampling edge with D stable around it, counted by the bench
     - ``seq_bench`` (Icarus, HOLD 0 and 1 whole ramps, HOLD 4 cut short, TEST falling
       mid-ramp), CI run with its planted fault; known-answer cases with STROBE early, late, in
       code 0's first and seventh holds
     - 0 failures, 0 unknown outputs after reset; STROBE high for the second-last clock of each
       hold, sampled on its rising edge, D stable 2 clocks after it; the planted hold-counter
       fault caught (row sequencer_bench fails); shown
   * - S2
     - the overlap bench measured the handover's width, not the pairs' common range
     - high
     - VSW driven to each rail so each pair carries the whole tail in turn; the normal window
       must lie inside the range where both hold 90 %
     - ``overlap`` at five corners, CI run
     - see R2; fixed in the bench, the window misses at ss_cold (out of reach, pending)
   * - R15
     - INL over the string's mismatch: the model's records read 0.866 LSB at ff_hot against
       1 LSB, with sigma(R_u) = 2.5 % on a res_high_po_1p41 unit at L = 1 um
     - medium
     - unit res_high_po_5p73 at L = 4 um, about 300 ohm, sigma(R_u) 0.62 %; the planted string
       fault re-typed as the bottom unit left on the old device line
     - ``model_records``, ``sweep`` and ``settle`` at five corners, and the planted string
       fault at five corners, CI run
     - model_inl 0.266 LSB worst (ss_hot), model_dnl 0.028 LSB worst (model); sweep DNL 0.0018
       LSB, INL 0.102 LSB, 255 rising steps at ss_hot; settling 336 ns at ss_hot, extracted buffer;
       the fault caught by model_dnl at every corner (0.742 to 0.823 LSB); shown
   * - R16
     - the major carry lifts OUT 16 LSB: 127 to 128 read 15.7 LSB and 7.01 nV*s above the band
       at ss_cold on the binary tree (``glitch``, extracted buffer)
     - high
     - level i selected by D_i xor D_(i+1), leaves in Gray order (odd children mirrored), static
       CMOS XORs ahead of the bit drivers; rows glitch_impulse (2 nV*s) and glitch_peak (4 LSB)
     - ``glitch`` at five corners, 127 to 128, 63 to 64, 191 to 192 and back; ``sweep`` and
       ``tree`` at five corners; CI run
     - impulse 0.022 nV*s and peak 0.34 LSB worst (ss_hot), extracted buffer; 255 rising steps
       at every corner; tree path 37.6 kOhm and leakage 0.051 nA at ss_cold (schematic); shown
   * - R20
     - SN, the N pair's common source, rests on leakage at 1.2 V while the starved N tail is
       off at ff_cold, and slews down over ten holds when the tail turns on: the sweep reads
       codes 76 to 83 low by up to 0.028 LSB (DNL 0.0316 LSB at 83 to 84; 0.0023 LSB with
       rshunt = 1e12)
     - low
     - a keep-alive current of about 0.1 uA into NTG, a PMOS of W/L = 1/2 um on VBP, in the
       follower's schematic and layout (DRC and LVS clean)
     - ``sweep`` at ff_cold, with and without rshunt = 1e12 (scratch copy of the deck, commit
       6c5f1da, "Follower: a keep-alive PMOS on VBP ..."); ``sweep`` at ff_cold, CI run
     - DNL 0.00026 LSB both ways, steps within 0.00021 LSB code by code in the scratch runs;
       DNL 0.00030 LSB at ff_cold in the CI run (extracted buffer); shown
   * - R18
     - at ff devices, 1.62 V, 125 C (crossing ``ff_hot_low_supply``) the off tree gates leak 75.6 nA
       into the path (47.5 nA on the binary tree) and the off ATEST switch 41.1 nA into TN with ATEST
       at VDD: lvt PMOS at the top taps have V_SG = -0.22 V only (``tree``, ``tswitch``, schematic)
     - medium
     - tree PMOS of levels 2 to 7 at L = 0.6 um, twice as wide (12 and 16 um); ATEST series PMOS
       28/0.5 at TN and 64/0.7 at ATEST; regular Vt rejected (a 419 kOhm gap at 1.0 V, ss_cold);
       the closed follower's stability there shown by the new ``peaking`` bench: its answer at
       its own input read as a second-order margin, and a kick that must die away
     - ``signoff sim signoff/crossings/crossings.toml tree tswitch peaking --corner
       ff_hot_low_supply`` before and after (commit b48348d, "Tree levels 2 to 7 and the ATEST
       series gates: longer lvt PMOS ..."); ``tree``, ``tswitch``, ``tedge``, ``settle``,
       ``glitch`` and ``atest`` at five corners, CI run
     - at the crossing (commit b48348d): ATEST switch 0.885 nA (row tswitch_leak 1 nA, schematic),
       tree 7.34 nA (row 2 nA, missed, the best balance with tree_ron; pending), closed-loop
       margin 66.5 deg at 1.4 V in, the kick dies away (schematic buffer). CI run: tswitch_ron 4.56
       kOhm at ss_cold (5 kOhm), tree 1.39 nA at ss_hot (2.29 before the fix) and tree_ron 37.6
       kOhm at ss_cold, settling 336 ns at ss_hot, glitch 0.022 nV*s worst (ss_hot), ATEST INL
       0.151 LSB (ss_hot), extracted buffer; partly shown, tree_leak at the crossing listed
   * - R17
     - CI at 86 minutes and 505 CPU-minutes, the model bench at ff_cold within 1.15 times its
       time-out, the planted string fault rerunning a 20-minute record at five corners
     - high
     - the model's tap errors from operating points at 37 codes instead of a 256-code transient;
       the tree bench one transfer-function point a code; the glitch bench's step limit 5 ns;
       the configurations side by side in ``make test``; time-outs at three times each longest run
       measured here
     - ``.ci/run`` on a clean clone with an empty HOME, timed (README, CI time), commit 26ccee6
       and, for this step's cuts, R28
     - 40 min 44 s and 272.5 CPU-minutes in that run; see R28 and ``signoff/pending`` (ci-time)
   * - R19
     - the string's own sign-off would be blind to its wiring: capacitance-only extraction reads
       the schematic's tap INL whatever the straps add
     - medium
     - the drawn string (``layout/gs_string.tcl``) in its own configuration with
       ``parasitics = "rc"``; row turns of metal 2, 2.5 um wide in the lanes; plain serpentine,
       chosen with the gradient term (33.9a LSB plain, 8.0a interleaved) and the turns' (0.0064
       LSB plain, 0.17 LSB interleaved) written down (design notes, The drawn string); the whole
       DAC's benches take the string with wire resistance too
     - ``signoff run signoff/gs_string.toml`` at five corners, step-6 CI runs
     - string_inl and string_dnl, extracted with wire resistance, no mismatch: 0.0074 and 0.0079
       LSB at worst (ff_cold) against 0.05, the schematic 0; the turn adds 2.2 ohm to a 300 ohm
       unit; shown
   * - R21
     - the Gray select is quiet only when the data bits change together: with D7 0.5 ns ahead of
       D0..D6 at 127 to 128 the tree passes through code 255 (6.3 LSB at tt, 1.45 nV*s at ff_hot at
       the review), behind them through code 0
     - medium
     - the glitch bench reads the carry 127 to 128 and back with D7 ahead and behind by a deck
       parameter (0.5 ns by default) as figures of their own; the datasheet gives the glitch
       against skew; a register of D on a load edge weighed in the design notes, not built
     - ``glitch`` at five corners with ``--at skew=0,0.1n,0.2n,0.3n,0.5n`` (commit 9239ca1,
       "Glitch, loop and supply benches: data-bit skew, gain margin and test-mode current ...");
       ``glitch`` at five corners with 0.5 ns, CI run
     - rows met with up to 0.2 ns of skew at every corner (worst 0.0024 nV*s, 0.110 LSB); 0.3 ns
       reads 5.99 LSB at ff_cold; 0.5 ns in the CI run: up to 2.52 nV*s and 12.7 LSB (ff_cold),
       the rows' own steps 0.022 nV*s and 0.34 LSB, extracted buffer; stated in the datasheet
   * - R22
     - the follower's gain margin is 7 to 9 dB at ss_cold with 1.4 V in while the phase margin
       reads 81 degrees, and no row reads it
     - medium
     - the loop bench prints gm_db, the worse of both loads, with a lower bound where the phase
       stays above -180 degrees; project stretch row gain_margin of at least 10 dB
     - ``loop`` at five corners (commit 9239ca1, and the CI run)
     - 7.82 dB at ss_cold, 8.97 dB at ff_cold, 9.91 dB at tt, 1.4 V in, 50 kOhm the worse load;
       11.1 to 22.9 dB elsewhere (extracted buffer); missed, listed in ``signoff/pending``
       (gain-margin), its remedy the follower's second pole
   * - R23
     - VDD's current with TEST high and PD low, a tester's budget, is read by no bench
     - low
     - the supply bench raises TEST after its idd window and averages VDD's current at codes 255
       and 0, checked settled; project row test_idd of at most 2 uA at every corner
     - ``supply`` at five corners (commit 9239ca1, and the CI run)
     - 0.500 uA at ff_hot, 0.056 uA at ss_hot, a few nA at tt and the cold corners (extracted
       buffer); met; idd unchanged (115.26 uA at tt)
   * - R24
     - rows of this table gave figures from earlier commits (an offset of 6.68 mV and a DNL of
       0.031 LSB where the README's run read 3.99 mV and 0.018 LSB) without naming their run
     - low
     - every row names its run; figures of benches in CI re-read from the CI run, the others
       marked with their command and commit
     - this table against the README's CI run
     - shown
   * - R25
     - a drawn tree whose leaves don't follow the serpentine would connect an odd row's taps to
       leaves at the far end, crossing the row
     - medium
     - one subtree drawing in every row's band, position c holding leaf gray4(c) of subtree
       gray(r): the reflected tree reverses the odd rows by itself, and each tap lands on the leaf
       straight below it (design notes, Tree layout)
     - ``signoff run signoff/gs_tree.toml`` (LVS) and ``signoff/gs_pair.toml`` (LVS of the two
       placed together), step-6 CI runs; the tap-to-leaf pairs of rows 0 and 1 read from the pair's
       extraction (design notes, The pair of string and tree)
     - LVS match in both; row 1's taps T31 to T16 sit on the same gates in the same places as row
       0's T0 to T15, their level-1 nodes 8 higher; shown
   * - R26
     - ``make testmode-ramp`` was last run before power-down and the Gray tree, and its guessed
       40 minutes set the testmode bench's time-out of 120 minutes
     - low
     - run once on the current circuits; its own bench entry, testmode_ramp, with a time-out of
       three times that run; the CI bench's time-out from the CI run
     - ``make testmode-ramp`` at ss_hot, commit 1d7c394 (the circuits of the CI run)
     - 70.9 CPU-minutes on one core of a loaded machine; every STROBE within 0.0061 LSB of its
       static level (code 227), the samples' INL 0.152 LSB; testmode_ramp 213 minutes, testmode 21
       (7.0 minutes at ff_cold in the CI runs); shown
   * - R27
     - overlap_window's ``out_of_reach`` listed three sentences, which signoff reads as paths:
       the row errored instead of standing measured and out of reach
     - medium
     - three record files in ``signoff/records``: the adopted stage re-run at ss_cold (bench,
       corner, commit, figures) and the two changes tried
     - CI run
     - signoff prints "overlap_window is unmet and recorded as out of reach" with the three
       files; the row stays on ``signoff/pending``; shown
   * - R28
     - CI at 362 CPU-minutes on the review's machine, over what a two-core machine runs in 120
       minutes, before any drawn block joins the benches
     - high
     - tree rows at 16 codes (R29); a 400 ns step limit in the 256-code transients; KLU in every
       other whole-DAC bench; the model's fit of the string and tree at four codes below 0 C and
       in gmin steps of 2; time-outs from CI's own runs (R32) (design notes, CI time: step 5)
     - ``.ci/run`` on a clean clone with an empty HOME, timed, commit 1b01031 (after the first
       cuts) and the CI run
     - 44 min 27 s and 309.4 CPU-minutes (commit 1b01031); CI run 49 min 49 s and 342.6
       CPU-minutes, two-core bound 188 minutes; the tree bench 2.6 minutes instead of some 22,
       KLU 25 to 47 % less CPU a run; missed, ``ci-time`` listed with its figures after three
       recorded attempts (design notes, CI time: step 5). With the string and tree drawn: each
       layout key entered after the sweep's and the model's cost at ff_cold with it was measured
       (1.16 and 1.08 times with the string, 1.52 and 1.54 with both; design notes, Cost of the
       drawn string and tree); step-6 CI runs: see the README, CI time; still missed, ci-time
       listed
   * - R29
     - the 256-code tree bench took 24 minutes at ff_cold and ended CI's run
     - medium
     - tree_ron and tree_leak read 16 codes chosen where the 256-code record peaks at each
       corner; the record is ``make tree-record``, its own bench entry, outside CI
     - the record at five corners and the 16-code bench (commit c8105b7, design notes, tree rows
       at 16 codes); ``tree`` in the CI run
     - the 16 codes read each corner's 256-code worst exactly; 187 CPU s for five corners instead
       of 2,846 (measured alone); 2.6 minutes for five corners in the CI run (1.7 at ff_cold); shown
   * - R30
     - the planted string fault patched the generator alone: with the string's layout in the
       DAC's configuration the benches would simulate the unpatched extraction
     - medium
     - the patch draws unit 0 as res_high_po_1p41 at l = 1 um in the layout script and types it
       so in the generator; its build is ``make -B netlists layout``; a second planted fault
       leaves out one row turn's strap
     - ``signoff run`` of ``signoff/gs_string.toml`` and ``signoff/gulch_string.toml``, faults
       group, step-6 CI runs
     - LVS still matches with the patch; string_dnl reads 0.690 to 0.771 LSB (own configuration,
       commit 6baf173) and model_dnl reads 0.774 to 0.869 LSB in the DAC's (first step-6 CI run,
       0.032 clean); the left-out turn fails LVS
       (T128 lacking a resistor end); shown
   * - R31
     - the string and tree were never checked together: a tap on the wrong leaf, or a row offset
       by a unit pitch, would first show at the top level's LVS, and no extraction held the bit
       lines' coupling to the taps across the cells' edge
     - medium
     - the pair cell (``layout/gs_pair.tcl``: both drawn cells at one origin as the top level
       places them; ``spice/gs_pair.spice`` its wrapper) with its own configuration: DRC, LVS and
       row pair_ron, the path from the selected tap's landing to TN at 16 codes with the drawn
       string feeding the taps, capacitance only (with wire resistance its operating point did
       not converge in 40 minutes)
     - ``signoff run signoff/gs_pair.toml`` at five corners, step-6 CI runs
     - DRC zero, LVS match; pair_ron 39.48 kOhm at worst (ss_cold) against 40, within 0.01 kOhm
       of the tree alone at every corner; shown
   * - R32
     - time-outs set from runs on an idle machine: the tree bench and the sweep would time out
       in CI, and the testmode bench's 120 minutes would let a stalled run hold a core
     - medium
     - every bench's ``minutes`` at three times its longest run in the clean-clone CI run's
       folders, the longest run given beside it; the two records outside CI from their own runs
     - the CI runs of commits 1b01031 and 87636b6 (the CI run)
     - sweep 42 minutes (14.0 at ff_cold), model 56 (18.5), atest 41 (13.4), testmode 21 (7.0),
       tree 6 (1.7), each bench's longest run beside it in the configuration; testmode_ramp 213
       and tree_record 108 from their own runs; shown
   * - R33
     - the model bench ran the whole DAC over the sweep's 256 codes, with its counter, hold and
       integration, a second time at every corner: five whole-DAC runs, some 50 CPU-minutes a CI
       run
     - medium
     - the sweep is the command ``tclsh benches/model.tcl sweep``: it runs ``benches/sweep.sp``
       once, at the corners with the fitted model beside the transistors on the same pins (the
       locked row model_agreement reads ``sweep.model_dev_lsb``), at the seeds the transistors
       alone
     - ``sweep`` at five corners and 16 seeds, step-7 CI runs; at tt and two seeds against the
       plain deck (design notes, One run for the static rows and the model)
     - every static figure, and model_agreement (0.156 LSB at ff_hot), as in the step-6 CI runs to
       the digits that the datasheet prints; 422.7 and 396.7 CPU-minutes against 469.5; shown
   * - P1
     - 10 nA VREFH limit in power-down fails good parts at 1.62 V, 125 C
     - medium
     - tester procedure states the limit at 1.98 V
     - ``pd`` at 1.62 V, 125 C, extracted, commit bf95fcf
     - 49.1 nA (ff), 16.4 (tt); pending (crossings)
