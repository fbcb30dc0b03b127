* Path resistance of the pair at the codes of the vector codes, one operating point
* a code. The code is set by VCODE and a current source ITN, at 0 A, feeds TN. A
* transfer-function analysis from ITN to the voltage between TN and the selected tap
* (net T<code> of the DUT XDUT) gives the path's resistance alone: the test current
* flows through the path into the tap, and the string's Thevenin resistance lifts
* both ends alike. Each code's figure is echoed on a line of its own. With no codes,
* a code that is not a whole number from 0 up, a code whose analysis is missing, or a
* path that reads 1 TOhm or more, no figure is printed.
.control
let measured = 1
let ncodes = 0
let ncodes = length(codes)
if ncodes lt 1
  echo "pair: no codes to read"
  let measured = 0
else
  let ron = vector(ncodes) * 0
  let worst_ron = -1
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
      echo "pair: code $&k is not a tap number"
      let measured = 0
    else
      let point = 1
      alter vcode dc = $&k
      tf v(tn, xdut.t$&k) itn
      let found = 0
      let found = length(transfer_function)
      if found ne 1
        echo "pair: no analysis at code $&k"
        let point = 0
      else
        let ron[pos] = transfer_function
        if abs(ron[pos]) ge 1e12
          echo "pair: TN is cut off from the taps at code $&k"
          let point = 0
        end
      end
      destroy all
      if point = 0
        let measured = 0
      else
        let code_kohm = ron[pos] / 1e3
        echo "pair: code $&k path $&code_kohm kOhm"
        if ron[pos] gt worst_ron
          let worst_ron = ron[pos]
          let ron_code = k
        end
      end
    end
    let pos = pos + 1
  end
end
if measured = 1
  let ron_kohm = vecmax(ron) / 1e3
  echo "pair: largest path at code $&ron_code"
  print ron_kohm
end
.endc
