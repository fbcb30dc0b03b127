* Path resistance and leakage of the tree from two .dc sweeps over the codes 0 to
* ncodes - 1. In the first, named by the variable tapplot, TN sits at the selected
* tap's voltage; in the second, the current plot, it sits offset_v above it. Each
* tap k is held by its source VTk and TN is driven through VTN. What the off gates
* and junctions put into the path leaves through the selected tap's source or
* through TN, and leak_na is the largest sum. ron_kohm is the largest offset_v over
* the change of the current into TN, in which the leakage drops out. A sweep with
* another number of points, or a missing source, prints no figure.
.control
let measured = 1
let nstep = 0
let ntap = 0
let nstep = length(i(vtn))
let ntap = length($tapplot[0].i(vtn))
if ntap ne ncodes
  echo "tree: the sweep at the taps holds $&ntap of $&ncodes codes"
  let measured = 0
end
if nstep ne ncodes
  echo "tree: the offset sweep holds $&nstep of $&ncodes codes"
  let measured = 0
end

* leakage into the path
if measured = 1
  let itn_at_tap = $tapplot[0].i(vtn)
  let into_path = vector(ncodes)
  let k = 0
  repeat $&ncodes
    let found = 0
    let found = length($tapplot[0].i(vt$&k))
    if found = ncodes
      let tap_current = $tapplot[0].i(vt$&k)
      let into_path[k] = tap_current[k] - itn_at_tap[k]
    else
      echo "tree: no current of tap source vt$&k"
      let measured = 0
    end
    let k = k + 1
  end
end

* path resistance
if measured = 1
  let ron = offset_v / (i(vtn) - itn_at_tap)
  let ron_kohm = vecmax(ron) / 1e3
  let leak_na = vecmax(abs(into_path)) * 1e9
  print ron_kohm leak_na
end
.endc
