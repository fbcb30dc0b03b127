* Edges of the two pairs' ranges and of the handover window, over a transient in
* which the follower's input equals the time (1 V/s), so that the time of a
* crossing is its input voltage. Needs the vectors ip (P tail, switch held off), in (N tail,
* switch held on), itail and isw (tail and switch as in the DAC). The full tail is
* the P tail's current at the first point of the sweep, where it is saturated.
* An edge that the sweep never reaches prints no figure.
.control
let share = isw / itail
let pfrac = ip / ip[0]
let nfrac = in / ip[0]

* edges
let p_hi = -1
let n_lo = -1
let h_lo = -1
let h_hi = -1
meas tran p_hi when pfrac=0.9 fall=LAST
meas tran n_lo when nfrac=0.9 rise=1
meas tran h_lo when share=0.1 rise=1
meas tran h_hi when share=0.9 rise=1

if (p_hi = -1) or (n_lo = -1) or (h_lo = -1) or (h_hi = -1)
  echo "overlap: an edge lies outside the sweep (p_hi $&p_hi, n_lo $&n_lo, h_lo $&h_lo, h_hi $&h_hi)"
else
  let overlap_mv = (p_hi - n_lo) * 1000
  let p_hi_v = p_hi
  let n_lo_v = n_lo
  let window_lo_v = h_lo
  let window_hi_v = h_hi
  let window_inside = (n_lo le h_lo) * (h_hi le p_hi)
  print overlap_mv window_inside p_hi_v n_lo_v window_lo_v window_hi_v
end
.endc
