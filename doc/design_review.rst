Design review
=============

The plan's review found R1 to R11 before any circuit existed, a second review of the plan
added S1 and S2, a review of the first circuit added R12 to R14, and a review of the signed-off
part and of the plan for power-down and layout added R15 to R20. Each row gives the
failing case in short, its severity, the fix (or the reason for none) and the run and figure
that show it. Unless a row says otherwise, figures come from the CI run recorded in the README's results table
(``signoff run signoff/gulch_string.toml`` on the commit "Overlap and tswitch benches ramp
their input in a transient instead of a .dc sweep ..."), with the buffer core extracted
(capacitance only) and the other blocks as schematics.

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
     - ``offset``, 32 fixed-seed samples at tt
     - worst 6.68 mV of 12 (tt sample 5); shown
   * - R2
     - handover outside both pairs' range at ss_cold
     - high
     - four-device switch; VSW from a poly divider at 0.49 VDD, cut when parked (a P-pair
       replica was tried first, see the design notes)
     - ``overlap`` at five corners
     - common range 56.6 mV at ss_cold (row at least 4.69 mV), window inside it at tt,
       ss_hot, ff_cold and ff_hot; at ss_cold the window misses after three recorded
       attempts (row overlap_window, pending)
   * - R3
     - no point to open the follower's loop
     - medium
     - INN port, OUT to INN drawn in the top level
     - ``loop`` at 0.2, 0.8 and 1.4 V, five corners
     - see R12; shown
   * - R4
     - PARK and PARKB had no driver
     - high
     - TEST is one wire, each block makes its own complement
     - ``sweep`` (TEST low), ``atest`` (TEST high)
     - DNL 0.031 LSB worst (ff_cold), ATEST INL 0.250 LSB worst (ss_hot); shown
   * - R5
     - buffer benches fed by ideal biases
     - medium
     - ``loop`` and ``overlap`` take their biases from gs_bias fed by 5 uA
     - ``loop``, ``overlap`` decks
     - no ideal bias in either deck; shown
   * - R6
     - regular-Vt tree gates open at mid-rail when cold
     - high
     - lvt gates at every level sized for R_on
     - ``tree`` at five corners
     - path 26.4 kOhm at ss_cold (schematic), leakage 1.99 nA at ss_hot (schematic); shown
   * - R7
     - ATEST sampled before it settles
     - high
     - least hold 6.4 us, code 0 held 8 holds, STROBE at the end of a hold
     - ``testmode`` at five corners (the sequencer's RTL through d_cosim, codes 0 to 8);
       ``make testmode-ramp`` at ss_hot (all 256 codes), outside CI
     - testmode: see row testmode_atest in the README; all 256 codes at ss_hot: within
       0.0057 LSB of the static level at each STROBE (worst near code 155), extracted buffer; shown
   * - R8
     - guard leakage in test mode and TEST-edge overlap
     - medium
     - small guard, break-before-make drivers
     - ``atest``, ``tswitch``, ``tedge`` at five corners
     - ATEST INL 0.250 LSB worst (ss_hot); switch leakage 0.067 nA at ss_hot; both gates off 7.6 ns at least (ff_cold) on each
       TEST edge; shown
   * - R9
     - start-up cases missed
     - medium
     - power-up with TEST low and high, IBIAS late, wake, at codes 0, 128 and 255
     - ``startup`` at five corners
     - worst 1.43 us at ss_cold (wake to code 255); shown
   * - R10
     - buffer nonlinearity beyond a linear model
     - medium
     - loop gain 70 dB and offset change 0.3 mV as aims
     - ``transfer`` and ``loop`` at five corners; ``model`` at five corners (the Verilog-A
       model, whose follower is offset and gain alone, against the whole DAC on transistors)
     - loop gain 71.9 dB worst (ff_hot, 0.2 V); incremental gain 34.7 dB and offset change 1.07 mV miss the
       aims at ff_hot (stretch rows, pending after three attempts); the linear follower of the
       model still agrees with the transistors within 0.160 LSB over the 256 codes at worst
       (ff_hot, row model_agreement, 0.25 LSB), so the nonlinearity left is inside the model's budget
   * - R11
     - the 256 us ramp may pass the CI time
     - low
     - save OUT only, record the run's time
     - ``ramp`` at tt
     - DNL 0.016 LSB; 104 s of run time in a ``signoff sim`` run at tt; shown
   * - R12
     - phase margin read with 50 kOhm on OUT and the loop broken by 1 TH and 1 TF: 46.2 deg
       at ff_hot and 1.4 V with 5 pF alone and a series break
     - high
     - the loop bench breaks the loop with a series source, holds the real string and tree
       at INP and reads both loads, printing the worse; nulling resistor l = 16 to 32 um,
       Miller MIM 27 to 29 um square
     - ``loop`` at five corners and three inputs, both loads; also
       ``signoff run signoff/gs_buffer.toml``
     - 63.1 deg worst (ff_hot, 1.4 V, 5 pF alone) on the extracted buffer, in both configurations; 46.2 deg before the fix (schematic); shown
   * - R13
     - settling read only where TN is fastest: 0 to 127 took 653 ns and 127 to 128 580 ns at
       ss_hot; VSW kicked 180 mV by full-scale steps
     - high
     - the settle bench steps 0 to 255 and back, 0 to 127, 127 to 128 and back, held by the
       project row settling_steps at 1000 ns; the loop bench takes TN's real source; the
       handover switch shrunk to L = 0.35 um with the same W/L
     - ``settle`` at five corners
     - worst step 660 ns at ss_hot, 0 to 255 and back 380 ns at worst (ss_cold); VSW moves at most 62 mV (ff_cold); shown
   * - R14
     - a start-up that sticks at a wrong level still reports a time
     - medium
     - each case compares OUT at its end with the code's ideal voltage; a case more than
       12 mV away fails the figure
     - ``startup`` at five corners; known-answer case ``startup_wrong_level``
     - worst level error 1.42 mV (ff_hot) (row startup_level); shown
   * - S1
     - the number of STROBEs in the eight holds of code 0 is undefined
     - high
     - exactly 256 STROBEs, one a code, none in the first seven holds of code 0, a defined
       sampling edge with D stable around it, counted by the bench
     - ``seq_bench`` (Icarus, HOLD 0 and 1 whole ramps, HOLD 4 cut short, TEST falling
       mid-ramp); known-answer cases with STROBE early, late, in code 0's first and seventh holds
     - 0 failures over 67,002 checks, 0 unknown outputs after reset; STROBE high for the
       second-last clock of each hold, sampled on its rising edge, D stable 2 clocks after it;
       the planted off-by-one hold counter reads 516 failures; shown
   * - S2
     - the overlap bench measured the handover's width, not the pairs' common range
     - high
     - VSW driven to each rail so each pair carries the whole tail in turn; the normal window
       must lie inside the range where both hold 90 %
     - ``overlap`` at five corners
     - see R2; fixed in the bench, the window misses at ss_cold (pending)
   * - R15
     - INL over the string's mismatch: the model's records read 0.866 LSB at ff_hot against
       1 LSB, with sigma(R_u) = 2.5 % on a res_high_po_1p41 unit at L = 1 um
     - medium
     - unit res_high_po_5p73 at L = 4 um, about 300 ohm, sigma(R_u) 0.62 %; the planted string
       fault re-typed as the bottom unit left on the old device line
     - ``signoff sim ... model_records`` at tt and ff_hot (ss_cold, ss_hot and ff_cold not run);
       ``sweep`` and ``settle`` at tt and ss_hot; the fault on a patched copy at tt and ss_hot
     - model_inl 0.282 LSB at ff_hot and 0.187 at tt, model_dnl 0.028 LSB (model); sweep DNL
       0.0018 LSB, INL 0.108 LSB, 255 rising steps (ss_hot); settling 337 ns worst (ss_hot),
       extracted buffer; the fault reads model_dnl 0.834 LSB (tt) and 0.787 LSB (ss_hot); shown
   * - R16
     - the major carry lifts OUT 16 LSB: 127 to 128 read 15.7 LSB and 7.01 nV*s above the band
       at ss_cold on the binary tree (``glitch``, extracted buffer)
     - high
     - level i selected by D_i xor D_(i+1), leaves in Gray order (odd children mirrored), static
       CMOS XORs ahead of the bit drivers; rows glitch_impulse (2 nV*s) and glitch_peak (4 LSB)
     - ``signoff sim ... glitch`` at five corners, 127 to 128, 63 to 64, 191 to 192 and back;
       ``sweep`` at tt; ``tree`` at ss_cold
     - impulse 0.0060 nV*s worst (ff_hot), peak 0.124 LSB worst (ss_cold), extracted buffer;
       255 rising steps at tt; tree path 26.44 kOhm and leakage 0.029 nA at ss_cold (schematic);
       shown
   * - R20
     - SN, the N pair's common source, rests on leakage at 1.2 V while the starved N tail is
       off at ff_cold, and slews down over ten holds when the tail turns on: the sweep reads
       codes 76 to 83 low by up to 0.028 LSB (DNL 0.0316 LSB at 83 to 84; 0.0023 LSB with
       rshunt = 1e12)
     - low
     - a keep-alive current of about 0.1 uA into NTG, a PMOS of W/L = 1/2 um on VBP, in the
       follower's schematic and layout (DRC and LVS clean)
     - ``sweep`` at ff_cold, with and without rshunt = 1e12 (scratch copy of the deck)
     - DNL 0.00026 LSB both ways, steps within 0.00021 LSB code by code (extracted buffer); shown
   * - R18
     - at ff devices, 1.62 V, 125 C (crossing ``ff_hot_low_supply``) the off tree gates leak 75.6 nA
       into the path (47.5 nA on the binary tree) and the off ATEST switch 41.1 nA into TN with ATEST
       at VDD: lvt PMOS at the top taps have V_SG = -0.22 V only (``tree``, ``tswitch``, schematic)
     - medium
     - tree PMOS of levels 2 to 7 at L = 0.6 um, twice as wide (12 and 16 um); ATEST series PMOS
       28/0.5 at TN and 64/0.7 at ATEST; regular Vt rejected (a 419 kOhm gap at 1.0 V, ss_cold);
       the closed follower's stability there shown by the new ``peaking`` bench: its answer at
       its own input read as a second-order margin, and a kick that must die away
     - ``signoff sim signoff/crossings/crossings.toml tree tswitch --corner ff_hot_low_supply``
       before and after; ``tree``, ``tswitch`` and ``tedge`` at five corners (tree at ff_cold timed
       out at 30 minutes before, not run after); ``settle`` at ss_hot, ``glitch`` at ss_cold and
       ff_cold, ``atest`` at ss_hot on the final circuit
     - ATEST switch 0.885 nA at the crossing (row tswitch_leak 1 nA, schematic), tswitch_ron 4.56 kOhm
       at ss_cold (5 kOhm, extracted buffer); tree 7.34 nA at the crossing (row 2 nA, missed, the best
       balance with tree_ron 37.61 kOhm at ss_cold, schematic; pending), 1.39 nA at ss_hot (2.29
       before); settling 336.8 ns, worst step 348.9 ns (ss_hot), glitch 0.0060 nV*s and 0.093 LSB
       worst (ff_cold), ATEST INL 0.151 LSB (ss_hot), extracted buffer; closed-loop margin 66.5 deg
       at 1.4 V in at the crossing, the kick dies away (``peaking``, schematic buffer); partly
       shown, tree_leak at the crossing listed
   * - R17
     - CI at 86 minutes and 505 CPU-minutes, the model bench at ff_cold within 1.15 times its
       time-out, the planted string fault rerunning a 20-minute record at five corners
     - high
     - the model's tap errors from operating points at 37 codes instead of a 256-code transient;
       the tree bench one transfer-function point a code; the glitch bench's step limit 5 ns;
       the configurations side by side in ``make test``; time-outs at three times each longest run
       measured here
     - ``.ci/run`` on a clean clone with an empty HOME, timed (README, CI time)
     - see the README's CI time and ``signoff/pending`` (ci-time)
   * - R19
     - the string's own sign-off would be blind to its wiring: capacitance-only extraction reads
       the schematic's tap INL whatever the straps add
     - medium
     - for the drawn string: ``parasitics = "rc"`` in its own configuration, metal-2 turns of at
       least 1 um, the row order chosen with the gradient and strap terms written down
     - the string's layout and its configuration of kind analog
     - open: the string is not drawn yet (next step)
   * - R21
     - the Gray select is quiet only when the data bits change together: with D7 0.5 ns ahead of
       D0..D6 at 127 to 128 the tree passes through code 255 (6.3 LSB at tt, 1.45 nV*s at ff_hot at
       the review), behind them through code 0
     - medium
     - the glitch bench reads the carry 127 to 128 and back with D7 ahead and behind by a deck
       parameter (0.5 ns by default) as figures of their own; the datasheet gives the glitch
       against skew; a register of D on a load edge weighed in the design notes, not built
     - ``glitch`` at five corners with ``--at skew=0,0.1n,0.2n,0.3n,0.5n`` (commit "Glitch, loop and
       supply benches: data-bit skew, gain margin and test-mode current ...")
     - rows met with up to 0.2 ns of skew at every corner (worst 0.0024 nV*s, 0.110 LSB); 0.3 ns
       reads 5.99 LSB at ff_cold; 0.5 ns up to 2.52 nV*s and 12.7 LSB (ff_cold), extracted buffer;
       stated in the datasheet
   * - R22
     - the follower's gain margin is 7 to 9 dB at ss_cold with 1.4 V in while the phase margin
       reads 81 degrees, and no row reads it
     - medium
     - the loop bench prints gm_db, the worse of both loads, with a lower bound where the phase
       stays above -180 degrees; project stretch row gain_margin of at least 10 dB
     - ``loop`` at five corners (same commit)
     - 7.82 dB at ss_cold, 8.97 dB at ff_cold, 9.91 dB at tt, 1.4 V in, 50 kOhm the worse load;
       11.1 to 22.9 dB elsewhere (extracted buffer); missed, listed in ``signoff/pending``
       (gain-margin), its remedy the follower's second pole
   * - R23
     - VDD's current with TEST high and PD low, a tester's budget, is read by no bench
     - low
     - the supply bench raises TEST after its idd window and averages VDD's current at codes 255
       and 0, checked settled; project row test_idd of at most 2 uA at every corner
     - ``supply`` at five corners (same commit)
     - 0.500 uA at ff_hot, 0.056 uA at ss_hot, a few nA at tt and the cold corners (extracted
       buffer); met; idd unchanged (115.26 uA at tt)
