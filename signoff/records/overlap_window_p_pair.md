# overlap_window at ss_cold: a longer, narrower P pair

- Bench: `overlap`, corner ss_cold, schematic buffer, on a scratch copy of commit ceb5af9 ("Follower: nulling
  resistor 32 um and 29 um MIM ...") before the N tail's keep-alive.
- Change tried: P pair devices W = 54 um, L = 0.5 um, the same gate area and so the same mismatch.
- Figures: common range 95.5 mV (0.736 to 0.831 V), handover window 184 mV.
- Cost: the P pair's lower V_SG leaves its drains less room at the low end; the `loop` bench at ff_hot with
  0.2 V in read 58 dB of loop gain against 72 dB.
- Result: the window still misses the range, and the loop gain is lost; not taken.
