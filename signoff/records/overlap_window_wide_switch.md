# overlap_window at ss_cold: a wider handover switch

- Bench: `overlap`, corner ss_cold, schematic buffer, on a scratch copy of commit ceb5af9 ("Follower: nulling
  resistor 32 um and 29 um MIM ...") before the N tail's keep-alive.
- Change tried: handover switch three times wider, W = 28.35 um at L = 0.35 um, to push it into weak
  inversion and sharpen the handover.
- Figures: common range 69.6 mV, handover window 196 mV.
- Result: a handover between two weak-inversion sides needs some 2 n Ut ln 9 of input, about 120 mV at -40 C,
  and the stage runs in moderate inversion; the window still misses the range. Not taken.
