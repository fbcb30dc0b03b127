* Settling of v($probe) after each code step and the largest excursion of v($gate)
* from its settled value. Needs the vectors edges (the steps' times), codes (the
* code before the first step, then after each), hold_s and lsb, and a finished
* transient. Step k is read from edges[k] to edges[k] + hold_s, and its settled
* values are the averages over the last 0.5 us of that hold. The first two steps
* are 0 to 255 and back, which settle_ns holds; worst_ns is the slowest of all.
* A record that ends early or lacks a node, or a step whose OUT never leaves
* the band (the code did not reach the pins, or OUT is stuck), prints no figure.
.control
let nsteps = length(edges)
let half = lsb / 2
let tend = time[length(time) - 1]
let ncodes = length(codes)
let measured = 1
if ncodes ne nsteps + 1
  echo "settle: codes holds $&ncodes entries for $&nsteps steps"
  let measured = 0
end
if tend < edges[nsteps - 1] + hold_s - 1e-12
  echo "settle: the transient ends at $&tend s, before the last hold"
  let measured = 0
end

let settle_ns = 0
let worst_ns = 0
let vsw_kick_mv = 0
let k = 0
repeat $&nsteps
  if measured = 1
    let t0 = edges[k]
    let t1 = edges[k] + hold_s
    let tavg = t1 - 0.5e-6
    let from_code = codes[k]
    let to_code = codes[k + 1]

    * settled values
    let vfinal = -1000
    let gfinal = -1000
    let gmax = -1000
    let gmin = -1000
    meas tran vfinal avg v($probe) from=$&tavg to=$&t1
    meas tran gfinal avg v($gate) from=$&tavg to=$&t1
    meas tran gmax max v($gate) from=$&t0 to=$&t1
    meas tran gmin min v($gate) from=$&t0 to=$&t1
    let readable = (vfinal gt -1000) * (gfinal gt -1000) * (gmax gt -1000) * (gmin gt -1000)
    let kick_mv = 1000 * gmax - 1000 * gfinal
    if 1000 * gfinal - 1000 * gmin > kick_mv
      let kick_mv = 1000 * gfinal - 1000 * gmin
    end

    * last exit from the band
    let tlast = -1
    if readable = 1
      let err = abs(v($probe) - vfinal) - half
      let err0 = 0
      meas tran err0 find err at=$&t0
      if err0 > 0
        meas tran tlast when err=0 cross=LAST from=$&t0 to=$&t1
        let step_ns = (tlast - t0) * 1e9
      end
    end
    if readable = 0
      echo "settle: step $&from_code to $&to_code, v($probe) or v($gate) not read"
      let measured = 0
    end
    if (readable = 1) and (tlast < t0)
      echo "settle: step $&from_code to $&to_code never leaves its band"
      let measured = 0
    end
    if measured = 1
      echo "settle step: code $&from_code to $&to_code, $&step_ns ns, gate kick $&kick_mv mV"
      if k < 2
        if step_ns > settle_ns
          let settle_ns = step_ns
        end
      end
      if step_ns > worst_ns
        let worst_ns = step_ns
      end
      if kick_mv > vsw_kick_mv
        let vsw_kick_mv = kick_mv
      end
    end
  end
  let k = k + 1
end

if measured = 1
  print settle_ns worst_ns vsw_kick_mv
end
.endc
