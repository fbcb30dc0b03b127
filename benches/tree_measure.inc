* Path resistance and leakage of the tree at the codes of the vector codes, one
* operating point a code. Each tap k is held by its source VTk, TN by VTN at the
* selected tap's voltage, and the code by VCODE. A transfer-function analysis from
* VTN to its own current solves the point once and gives both figures: what the off
* gates and junctions put into the path leaves through the selected tap's source or
* through TN, and leak_na is the largest sum; ron_kohm is the largest input
* resistance at TN, the path to the tap in parallel with the off gates' conductance.
* Each code's figures are echoed on a line of their own. With no codes, a code that
* is not a whole number from 0 up, a code whose tap source or analysis is missing,
* or one whose resistance reads 1 TOhm or more (a point with TN cut off), no figure
* is printed.
.control
let measured = 1
let ncodes = 0
let ncodes = length(codes)
if ncodes lt 1
  echo "tree: no codes to read"
  let measured = 0
else
  let into_path = vector(ncodes) * 0
  let ron = vector(ncodes) * 0
  let worst_ron = -1
  let worst_leak = -1
  let pos = 0
  repeat $&ncodes
    let k = codes[pos]
    let whole = 1
    if k lt 0
      let whole = 0
    end
    if k ne floor(k)
      let whole = 0
    end
    if whole = 0
      echo "tree: code $&k is not a tap number"
      let measured = 0
    else
      let point = 1
      alter vcode dc = $&k
      tf i(vtn) vtn
      let found = 0
      let found = length(vtn#input_impedance)
      if found ne 1
        echo "tree: no analysis at code $&k"
        let point = 0
      else
        let ron[pos] = vtn#input_impedance
        let itn = @vtn[i]
        let found = 0
        let found = length(@vt{$&k}[i])
        if found = 1
          let tap_current = @vt{$&k}[i]
          let into_path[pos] = tap_current - itn
        else
          echo "tree: no current of tap source vt$&k"
          let point = 0
        end
        if ron[pos] ge 1e12
          echo "tree: TN is cut off from the taps at code $&k"
          let point = 0
        end
      end
      destroy all
      if point = 0
        let measured = 0
      else
        let code_kohm = ron[pos] / 1e3
        let code_na = into_path[pos] * 1e9
        echo "tree: code $&k path $&code_kohm kOhm, into the path $&code_na nA"
        if ron[pos] gt worst_ron
          let worst_ron = ron[pos]
          let ron_code = k
        end
        if abs(into_path[pos]) gt worst_leak
          let worst_leak = abs(into_path[pos])
          let leak_code = k
        end
      end
    end
    let pos = pos + 1
  end
end
if measured = 1
  let ron_kohm = vecmax(ron) / 1e3
  let leak_na = vecmax(abs(into_path)) * 1e9
  echo "tree: largest path at code $&ron_code, largest leakage at code $&leak_code"
  print ron_kohm leak_na
end
.endc
