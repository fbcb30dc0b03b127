* VDD current in test mode, averaged over windows of a finished transient: window
* k runs from test_from[k] to test_to[k] and holds code test_codes[k]. Needs
* i(vdd) and those three vectors. idd_test_ua is the largest of the windows'
* currents. A window's current counts as settled when the averages over its two
* halves differ by at most 2 % of it and 2 nA. A record that ends inside a window,
* lists of unequal length, a missing i(vdd), a supply that takes current in or a
* current still moving prints no figure.
.control
let nwindows = length(test_from)
let nto = length(test_to)
let ncodes = length(test_codes)
let tend = time[length(time) - 1]
let measured = 1
if (nto ne nwindows) or (ncodes ne nwindows)
  echo "supply test mode: test_from, test_to and test_codes hold $&nwindows, $&nto and $&ncodes entries"
  let measured = 0
end

let idd_test_ua = 0
let k = 0
repeat $&nwindows
  if measured = 1
    let w0 = test_from[k]
    let w1 = test_to[k]
    let wmid = (w0 + w1) / 2
    let code = test_codes[k]
    if tend < w1 - 1e-12
      echo "supply test mode: the transient ends at $&tend s, before the window of code $&code ends"
      let measured = 0
    end
  end
  if measured = 1
    let iwhole = 1000
    let ifirst = 1000
    let isecond = 1000
    meas tran iwhole avg i(vdd) from=$&w0 to=$&w1
    meas tran ifirst avg i(vdd) from=$&w0 to=$&wmid
    meas tran isecond avg i(vdd) from=$&wmid to=$&w1
    if (iwhole = 1000) or (ifirst = 1000) or (isecond = 1000)
      echo "supply test mode: i(vdd) not read at code $&code"
      let measured = 0
    end
  end
  * current out of the supply's positive pin
  if measured = 1
    let window_ua = -iwhole * 1e6
    let drift_ua = abs(ifirst - isecond) * 1e6
    if window_ua le 0
      echo "supply test mode: VDD takes in $&iwhole A at code $&code instead of giving current"
      let measured = 0
    end
  end
  if measured = 1
    if drift_ua gt 0.02 * window_ua + 0.002
      echo "supply test mode: code $&code, the current moves by $&drift_ua uA between the window's halves"
      let measured = 0
    end
  end
  if measured = 1
    echo "supply test mode: code $&code, $&window_ua uA, halves $&drift_ua uA apart"
    if window_ua gt idd_test_ua
      let idd_test_ua = window_ua
    end
  end
  let k = k + 1
end

if measured = 1
  print idd_test_ua
end
.endc
