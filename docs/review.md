# Design review

The plan's review found the faults R1 to R11 before any circuit existed. A second review of the plan
added S1 and S2. Each line gives the failing case in short, the run that shows the fix, its figure
and its status. Figures are schematic, from `signoff sim` on the bench named, at tt unless a corner
is named.

| finding | failing case | severity | fix | run | figure | status |
|---|---|---|---|---|---|---|
| R1 | P-pair offset 2.3 times the plan's at W·L = 20 um² | high | P devices 108 um², N devices 30 um² (four each) | `offset`, 32 samples | worst 7.60 mV of 12 | shown |
| R2 | handover outside both pairs' range at ss_cold | high | four-device switch; VSW from a poly divider at 0.42 VDD, cut when parked (a P-pair replica was tried first, see the design notes) | `overlap` at five corners | see the results table | shown at tt, corners below |
| R3 | no point to open the follower's loop | medium | INN port, OUT to INN drawn in the top level | `loop` at 0.2, 0.8, 1.4 V | PM 60.1 to 63.9 deg at tt | shown |
| R4 | PARK and PARKB had no driver | high | TEST is one wire, each block makes its own complement | `sweep` (TEST low), `atest` (TEST high) | DNL 0.028 LSB, ATEST INL 0.064 LSB | shown |
| R5 | buffer benches fed by ideal biases | medium | `loop` and `overlap` take their biases from `gs_bias` fed by 5 uA | `loop`, `overlap` decks | no ideal bias in either deck | shown |
| R6 | regular-Vt tree gates open at mid-rail when cold | high | lvt gates at every level sized for R_on | `tree` at five corners | see the results table | shown at tt, corners below |
| R7 | ATEST sampled before it settles | high | least hold 6.4 us, code 0 held 8 holds, STROBE at the end of a hold | needs the sequencer | none | waits for the sequencer |
| R8 | guard leakage in test mode and TEST edge overlap | medium | small guard, break-before-make drivers | `atest`, `tswitch` | ATEST INL 0.064 LSB at tt | shown at tt, corners below |
| R9 | start-up cases missed | medium | power-up with TEST low and high, IBIAS late, wake, at codes 0, 128, 255 | `startup` at five corners | worst 1.38 us at ss_cold | shown |
| R10 | buffer nonlinearity beyond a linear model | medium | loop gain 70 dB and offset change 0.3 mV as aims | `transfer` | 52.9 dB, 0.68 mV at tt | open: both aims missed, stretch rows |
| R11 | the 256 us ramp may pass the CI time | low | save OUT only, record the run's time | `ramp` at tt | 472 s with the machine loaded | shown: under 10 minutes |
| S1 | the number of STROBEs in the eight holds of code 0 is undefined | high | exactly 256 STROBEs, one a code, none in the first seven holds of code 0; a defined sampling edge with D stable around it; the bench counts them | needs the sequencer | none | waits for the sequencer, listed as pending |
| S2 | the overlap bench measured the handover's width, not the pairs' common range | high | drive VSW to each rail to give each pair the whole tail, read where each tail stays above 90 %, and require the normal handover window inside that range | `overlap` | tt: range 0.591 to 1.059 V, window 0.678 to 0.923 V | shown: row `overlap_window` |
