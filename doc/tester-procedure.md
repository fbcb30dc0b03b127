# gulch-string: tester procedure for the test mode

The test mode lets a production tester measure the resistor string and its tree apart from the
follower. With TEST high the follower is parked (its tails and output stage off, OUT pulled to VSS)
and the tree node TN reaches the ATEST pin through the T-switch. The code-ramp sequencer
(`rtl/gs_sequencer.sv`) steps the code from 0 to 255 and marks with STROBE the clock at which each
code has settled at ATEST.

## Pins and set-up

| pin | tester's setting |
|---|---|
| VDD, VSS | 1.62 to 1.98 V, 0 V |
| VREFH, VREFL | 1.4 V and 0.2 V from the tester's references, as in normal use |
| IBIAS | 5 uA into the pin (the follower is parked, but the bias block stays fed) |
| CLK | 10 MHz, the sequencer's bench clock |
| RST_N | high during the test (a low level resets the sequencer: D = 0, STROBE and DONE low) |
| TEST | high for the whole ramp; it is synchronised by two flip-flops, so the ramp starts on the third rising CLK edge after TEST rises |
| PD | low for the whole ramp: PD high opens the ATEST path whatever TEST is, and ATEST then reads nothing |
| HOLD[3:0] | hold length, 64 x 2^HOLD clocks a code (0 gives 6.4 us); taken on every clock while TEST is low and kept through the ramp, so it must be set before TEST rises |
| D_IN[7:0] | not used in test mode |
| STROBE | the tester samples ATEST while STROBE is high |
| DONE | high after the 256th STROBE, until TEST falls |
| ATEST | the tester's measuring input: at most 20 pF and at least 100 MOhm to ground |
| OUT | left to its load; it sits at VSS while parked |

## The ramp

1. Hold RST_N high, set HOLD, and raise TEST. ATEST starts wherever the tester held it in normal use
   (0 V); the ramp begins two clocks later at code 0.
2. Code 0 is held for eight holds, so that ATEST charges from its parked level through the path of
   the tree and the T-switch (about 90 kOhm into the tester's 20 pF, a time constant of about 1.8 us
   at the slow and hot corner). No STROBE comes during the first seven holds of code 0.
3. STROBE rises two clocks before the end of each hold and falls one clock before it; D changes on the
   clock edge that ends the hold, so D is stable for at least one clock after STROBE falls and for
   the whole hold before it rises. Sample ATEST on STROBE's rising edge (or at any time while
   STROBE is high). The first STROBE belongs to code 0 and the 256th to code 255: exactly 256.
4. After the 256th STROBE, DONE rises and D stays at 255. Lower TEST to leave the test mode; D then
   follows D_IN again and the follower wakes (the start-up row covers the wake, within 10 us).

Test time at HOLD = 0: (7 + 256) holds of 6.4 us, plus three clocks, about 1.68 ms.

HOLD = 0 is the setting for a 20 pF load: a code step of one LSB settles for 6.4 us, some 3.5 time
constants at the slow and hot corner, to within about 0.03 LSB. A tester with more capacitance on
ATEST raises HOLD by one for each doubling of it.

## PD during tests

PD is held low during every test of the part: the test-mode ramp above, and every measurement of
OUT with TEST low. A power-down test, where a test plan wants one, is its own step, before or after
the others:

1. With the supplies, references and the 5 uA on IBIAS applied as above, ATEST held at 0 V and any
   code on D, raise PD (TEST low or high: PD wins). OUT falls to VSS, the ATEST path opens and the
   string is cut at both ends.
2. Wait at least 10 us, then read the current of the VDD supply (at most 2 uA), of the VREFH
   reference (at most 10 nA with VDD at 1.98 V; at 1.62 V and 125 C typical and fast parts fail this
   limit, because the switch at VREFH is held off by only 0.22 V) and of ATEST's 0 V source (at most
   1 nA). The 5 uA on IBIAS still flows into the pin and is not VDD's.
3. Lower PD. Wait at least 2 us before reading OUT, or before raising TEST for the ramp.

## From the samples to the string's linearity

With A(k) the sample for code k (k = 0 to 255), as the project's benches compute it:

- the measured LSB, endpoint: LSB_m = (A(255) - A(0)) / 255;
- INL(k) = (A(k) - A(0) - k LSB_m) / LSB_m, endpoint INL, in LSB;
- DNL(k) = (A(k) - A(k-1)) / LSB_m - 1, for k = 1 to 255;
- monotonic: every step A(k) - A(k-1) positive.

## Limits

| figure | limit | source |
|---|---|---|
| endpoint \|INL\| at ATEST, every code | at most 0.5 LSB | the specification's row atest_inl |

The specification sets no DNL limit at ATEST; the buffered output's DNL (at most 0.5 LSB) is
measured with TEST low. In simulation (CI run recorded in the README), ATEST's endpoint INL over
256 codes held 10 us each reads 0.165 LSB at worst (ss_hot, extracted buffer, string and tree), and
ATEST at each STROBE of the sequencer's own ramp agrees with the same code's static ATEST to
within the figure of row testmode_atest (codes 0 to 8).
