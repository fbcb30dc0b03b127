* Path resistance and leakage of the tree at the codes 0 to ncodes - 1, one operating
* point a code. Each tap k is held by its source VTk, TN by VTN at the selected tap's
* voltage, and the code by VCODE. A transfer-function analysis from VTN to its own
* current solves the point once and gives both figures: what the off gates and
* junctions put into the path leaves through the selected tap's source or through
* TN, and leak_na is the largest sum; ron_kohm is the largest input resistance at
* TN, the path to the tap in parallel with the off gates' conductance. A code whose
* tap source or analysis is missing, or whose resistance reads 1 TOhm or more (a
* point with TN cut off), prints no figure.
.control
let measured = 1
let into_path = vector(ncodes)
let ron = vector(ncodes)
let k = 0
repeat $&ncodes
  alter vcode dc = $&k
  tf i(vtn) vtn
  let found = 0
  let found = length(vtn#input_impedance)
  if found ne 1
    echo "tree: no analysis at code $&k"
    let measured = 0
  else
    let ron[k] = vtn#input_impedance
    let itn = @vtn[i]
    let found = 0
    let found = length(@vt{$&k}[i])
    if found = 1
      let tap_current = @vt{$&k}[i]
      let into_path[k] = tap_current - itn
    else
      echo "tree: no current of tap source vt$&k"
      let measured = 0
    end
    if ron[k] ge 1e12
      echo "tree: TN is cut off from the taps at code $&k"
      let measured = 0
    end
  end
  destroy all
  let k = k + 1
end
if measured = 1
  let ron_kohm = vecmax(ron) / 1e3
  let leak_na = vecmax(abs(into_path)) * 1e9
  print ron_kohm leak_na
end
.endc
