* Power-down figures from one finished transient. Needs i(vdd), i(vrefh),
* i(vatest), v(out), v(vrefh), v(vrefl) and the vectors idle_from and idle_to
* (the power-down windows to average over) and wake_at, wake_to and wake_codes
* (PD's falling edges, the end of each wake's hold and its code).
* idd_ua is the largest VDD current of the windows, iref_na and atest_na the
* largest magnitude of the currents from VREFH and into ATEST's source. A wake
* runs from wake_at until OUT last leaves a band of 0.5 LSB around its level, the
* average over the last 1 us of the hold; wake_us is the slowest, and is failed
* (1000) when a wake ends beyond the offset limit of 12 mV from its code's ideal.
* A record that ends early or lacks a node, or a wake that never leaves the band,
* prints no figure.
.control
let tend = time[length(time) - 1]
let nidle = length(idle_from)
let nwake = length(wake_at)
let measured = 1
if length(idle_to) ne nidle
  echo "pd: idle_from and idle_to differ in length"
  let measured = 0
end
if (length(wake_to) ne nwake) or (length(wake_codes) ne nwake)
  echo "pd: wake_at, wake_to and wake_codes differ in length"
  let measured = 0
end
if (tend < idle_to[nidle - 1] - 1e-12) or (tend < wake_to[nwake - 1] - 1e-12)
  echo "pd: the transient ends at $&tend s, before the last window"
  let measured = 0
end

* IDLE CURRENTS
let idd_ua = -1e9
let iref_na = -1
let atest_na = -1
let k = 0
repeat $&nidle
  if measured = 1
    let t0 = idle_from[k]
    let t1 = idle_to[k]
    let ivdd = 1000
    let iref = 1000
    let iatest = 1000
    meas tran ivdd avg i(vdd) from=$&t0 to=$&t1
    meas tran iref avg i(vrefh) from=$&t0 to=$&t1
    meas tran iatest avg i(vatest) from=$&t0 to=$&t1
    if (ivdd = 1000) or (iref = 1000) or (iatest = 1000)
      echo "pd: a current not read in the window from $&t0 s"
      let measured = 0
    else
      * current out of the supply's positive pin
      let now_ua = -ivdd * 1e6
      let now_ref = abs(iref) * 1e9
      let now_atest = abs(iatest) * 1e9
      echo "pd idle from $&t0 s: VDD $&now_ua uA, VREFH $&now_ref nA, ATEST $&now_atest nA"
      if now_ua > idd_ua
        let idd_ua = now_ua
      end
      if now_ref > iref_na
        let iref_na = now_ref
      end
      if now_atest > atest_na
        let atest_na = now_atest
      end
    end
  end
  let k = k + 1
end

* WAKES
let wake_us = -1
let wake_error_mv = -1
let k = 0
repeat $&nwake
  if measured = 1
    let t0 = wake_at[k]
    let t1 = wake_to[k]
    let tavg = t1 - 1e-6
    let code = wake_codes[k]
    let vlevel = -1000
    let vhigh = -1000
    let vlow = -1000
    meas tran vlevel avg v(out) from=$&tavg to=$&t1
    meas tran vhigh avg v(vrefh) from=$&tavg to=$&t1
    meas tran vlow avg v(vrefl) from=$&tavg to=$&t1
    if (vlevel = -1000) or (vhigh = -1000) or (vlow = -1000)
      echo "pd: wake at $&t0 s, a level not read"
      let measured = 0
    else
      let lsb = (vhigh - vlow) / 256
      let error_mv = abs(vlevel - vlow - code * lsb) * 1000
      let err = abs(v(out) - vlevel) - lsb / 2
      let err0 = 0
      meas tran err0 find err at=$&t0
      let tlast = -1
      if err0 > 0
        meas tran tlast when err=0 cross=LAST from=$&t0 to=$&t1
      end
      if tlast < t0
        echo "pd: wake at $&t0 s, code $&code: no exit from the band found"
        let measured = 0
      else
        let now_us = (tlast - t0) * 1e6
        echo "pd wake: code $&code from $&t0 s: $&now_us us, level $&error_mv mV from ideal"
        if now_us > wake_us
          let wake_us = now_us
        end
        if error_mv > wake_error_mv
          let wake_error_mv = error_mv
        end
      end
    end
  end
  let k = k + 1
end

if measured = 1
  if wake_error_mv > 12
    echo "pd: a wake ends $&wake_error_mv mV from its code's level"
    let wake_us = 1000
  end
  print idd_ua iref_na atest_na wake_us wake_error_mv
end
.endc
