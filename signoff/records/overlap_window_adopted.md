# overlap_window at ss_cold: the adopted input stage

- Bench: `overlap`, corner ss_cold (ss, 1.62 V, -40 C, res and cap high), extracted buffer.
- Commit: 1d7c394 ("README: make test runs the configurations side by side ...").
- Command: `signoff sim signoff/gulch_string.toml overlap --corner ss_cold --samples 0 -j 1`.
- Circuit: handover switch 9.45/0.35 um, VSW at 0.49 VDD, P pair 108 um² a side, the N tail's keep-alive.
- Figures: both pairs hold 90 % of the tail from 0.66948 V to 0.76354 V (overlap_mv = 94.065); the 10 to
  90 % handover runs from 0.58568 V to 0.79335 V (208 mV); window_inside = 0.
- Result: the handover window is over twice as wide as the common range, so no VSW places it inside.
