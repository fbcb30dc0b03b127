* ATEST switch resistance and off leakage over a .dc sweep of v(tns) from 0.2 to
* 1.4 V. In test mode VFORCE holds ATEST (v(att)) a little below TN, and ron_kohm
* is the largest (v(tns) - v(att)) / |i(vforce)|. In normal mode VAML and VAMH carry
* what leaves TN with ATEST at 0 V and at VDD, and leak_na is the larger of the two
* largest. A sweep that stops short of either end, a missing node or a switch that
* carries no current prints no figure.
.control
let measured = 1
let npoints = 0
let nforce = 0
let nlow = 0
let nhigh = 0
let natest = 0
let npoints = length(v(tns))
let nforce = length(i(vforce))
let nlow = length(i(vaml))
let nhigh = length(i(vamh))
let natest = length(v(att))
if (npoints lt 2) or (nforce ne npoints) or (nlow ne npoints) or (nhigh ne npoints) or (natest ne npoints)
  echo "tswitch: v(tns), v(att), i(vforce), i(vaml) or i(vamh) not read"
  let measured = 0
end

if measured = 1
  let vfirst = v(tns)[0]
  let vlast = v(tns)[npoints - 1]
  if (abs(vfirst - 0.2) gt 1e-6) or (abs(vlast - 1.4) gt 1e-6)
    echo "tswitch: the sweep runs from $&vfirst to $&vlast V, not 0.2 to 1.4 V"
    let measured = 0
  end
end

if measured = 1
  let iswitch = abs(i(vforce))
  let ismallest = vecmin(iswitch)
  if ismallest le 0
    echo "tswitch: the switch carries no current at some input"
    let measured = 0
  end
end

if measured = 1
  let ron_kohm = vecmax((v(tns) - v(att)) / iswitch) / 1e3
  let leak_low_na = vecmax(abs(i(vaml))) * 1e9
  let leak_high_na = vecmax(abs(i(vamh))) * 1e9
  let leak_na = leak_low_na
  if leak_high_na > leak_low_na
    let leak_na = leak_high_na
  end
  print ron_kohm leak_na leak_low_na leak_high_na
end
.endc
