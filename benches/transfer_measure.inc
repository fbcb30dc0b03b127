* Incremental gain and offset of a closed follower over a .dc sweep of its input
* v(in) from 0.2 to 1.4 V, with the follower's output at v(out). The error is
* e = v(in) - v(out): incgain_db is the least of 1/|de/dvin| in dB, vos_shift_mv
* the span of e and vos_mid_mv the error at the sweep point nearest 0.8 V. A sweep
* that stops short of either end or lacks a node prints no figure.
.control
let measured = 1
let npoints = 0
let nout = 0
let npoints = length(v(in))
let nout = length(v(out))
if (npoints lt 3) or (nout ne npoints)
  echo "transfer: v(in) or v(out) not read"
  let measured = 0
end

if measured = 1
  let vfirst = v(in)[0]
  let vlast = v(in)[npoints - 1]
  if (abs(vfirst - 0.2) gt 1e-6) or (abs(vlast - 1.4) gt 1e-6)
    echo "transfer: the sweep runs from $&vfirst to $&vlast V, not 0.2 to 1.4 V"
    let measured = 0
  end
end

if measured = 1
  let err = v(in) - v(out)
  let derr = deriv(err)
  let gain = 1 / (abs(derr) + 1e-9)
  let incgain_db = vecmin(db(gain))
  let vos_shift_mv = (vecmax(err) - vecmin(err)) * 1000

  * mid-scale point
  let distance = abs(v(in) - 0.8)
  let nearest = vecmin(distance)
  let k = 0
  let mid = 0
  repeat $&npoints
    if distance[k] = nearest
      let mid = k
    end
    let k = k + 1
  end
  let vos_mid_mv = err[mid] * 1000
  print incgain_db vos_shift_mv vos_mid_mv
end
.endc
