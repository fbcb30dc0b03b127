# Design review

The plan's review found the faults R1 to R11 before any circuit existed. A second review of the plan
added S1 and S2. Each line gives the failing case in short, the run that shows the fix, its figure
and its status. Figures are schematic, from the bench named in the run `signoff run signoff/gulch_string.toml` of
2026-12-25, at tt unless a corner is named.

| finding | failing case | severity | fix | run | figure | status |
|---|---|---|---|---|---|---|
| R1 | P-pair offset 2.3 times the plan's at W·L = 20 um² | high | P devices 108 um², N devices 30 um² (four each) | `offset`, 32 samples | worst 4.76 mV of 12 | shown |
| R2 | handover outside both pairs' range at ss_cold | high | four-device switch; VSW from a poly divider at 0.42 VDD, cut when parked (a P-pair replica was tried first, see the design notes) | `overlap` at five corners | common range 35.0 mV at ss_cold (at least 4.69); window inside it at four corners | range shown at every corner; the window misses at ss_cold (row overlap_window, pending) |
| R3 | no point to open the follower's loop | medium | INN port, OUT to INN drawn in the top level | `loop` at 0.2, 0.8, 1.4 V, five corners | PM 57.4 deg worst, ff_hot at 1.4 V | shown |
| R4 | PARK and PARKB had no driver | high | TEST is one wire, each block makes its own complement | `sweep` (TEST low), `atest` (TEST high) | DNL 0.033 LSB worst (ss_hot), ATEST INL 0.255 LSB worst (ss_hot) | shown |
| R5 | buffer benches fed by ideal biases | medium | `loop` and `overlap` take their biases from `gs_bias` fed by 5 uA | `loop`, `overlap` decks | no ideal bias in either deck | shown |
| R6 | regular-Vt tree gates open at mid-rail when cold | high | lvt gates at every level sized for R_on | `tree` at five corners | path 26.4 kOhm at ss_cold (8 gates, 3.3 kOhm a gate), leakage 1.99 nA at ss_hot | shown |
| R7 | ATEST sampled before it settles | high | least hold 6.4 us, code 0 held 8 holds, STROBE at the end of a hold | needs the sequencer | none | waits for the sequencer |
| R8 | guard leakage in test mode and TEST edge overlap | medium | small guard, break-before-make drivers | `atest`, `tswitch`, `tedge` at five corners | ATEST INL 0.255 LSB at ss_hot; switch leakage 0.067 nA at ss_hot; guard and series both off 7.6 ns at least on a TEST edge (ff_cold, `tedge` by `signoff sim`) | shown: row `tedge_bbm` |
| R9 | start-up cases missed | medium | power-up with TEST low and high, IBIAS late, wake, at codes 0, 128, 255 | `startup` at five corners | worst 1.96 us at ss_cold | shown |
| R10 | buffer nonlinearity beyond a linear model | medium | loop gain 70 dB and offset change 0.3 mV as aims | `transfer`, `loop` at five corners | loop gain 72.3 dB worst (`loop`); incremental gain 34.7 dB and offset change 1.07 mV at ff_hot (`transfer`) | loop gain shown; the offset aim is missed at ff_hot, listed as pending |
| R11 | the 256 us ramp may pass the CI time | low | save OUT only, record the run's time | `ramp` at tt | DNL 0.021 LSB; 297 s of run time with the machine loaded | shown: under 10 minutes |
| S1 | the number of STROBEs in the eight holds of code 0 is undefined | high | exactly 256 STROBEs, one a code, none in the first seven holds of code 0; a defined sampling edge with D stable around it; the bench counts them | needs the sequencer | none | waits for the sequencer, listed as pending |
| S2 | the overlap bench measured the handover's width, not the pairs' common range | high | drive VSW to each rail to give each pair the whole tail, read where each tail stays above 90 %, and require the normal handover window inside that range | `overlap` at five corners | tt: window 0.680 to 0.924 V inside the range; ss_cold: range 35 mV, window 0.615 to 0.832 V | fixed in the bench; the window misses at ss_cold, listed as pending |
