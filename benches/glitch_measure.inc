* Glitch impulse and peak of v($probe) at each code step. Needs the vectors edges
* (the measured steps' times), codes_from and codes_to (the codes before and after
* each), skewed (0 for a step with the bits together, 1 with D7 ahead, 2 with D7
* behind), hold_s (time from an edge to the end of its hold) and lsb, and a
* finished transient. A step's band runs from OUT's initial value (the average
* over the 0.5 us before its edge) to its final value (the average over the last
* 0.5 us of its hold). The impulse is the area of OUT outside that band from the
* edge to the end of the hold, the peak its largest excursion outside it;
* impulse_nvs and peak_lsb are the worst over the steps with the bits together,
* skew_impulse_nvs and skew_peak_lsb over the skewed steps, each pair printed
* where it has a step. A record that ends early, a missing node, a list of the
* wrong length, or a step whose OUT does not move by its codes' difference within
* 0.5 LSB (the code did not reach the pins) prints no figure.
.control
let nsteps = length(edges)
let tend = time[length(time) - 1]
let nfrom = length(codes_from)
let nto = length(codes_to)
let nskewed = length(skewed)
let measured = 1
if (nfrom ne nsteps) or (nto ne nsteps) or (nskewed ne nsteps)
  echo "glitch: codes_from, codes_to and skewed hold $&nfrom, $&nto and $&nskewed entries for $&nsteps steps"
  let measured = 0
end
if edges[0] < 0.5e-6
  echo "glitch: the first edge leaves less than 0.5 us before it"
  let measured = 0
end
if tend < edges[nsteps - 1] + hold_s - 1e-12
  echo "glitch: the transient ends at $&tend s, before the last hold"
  let measured = 0
end

let impulse_nvs = 0
let peak_lsb = 0
let skew_impulse_nvs = 0
let skew_peak_lsb = 0
let together_steps = 0
let skewed_steps = 0
let k = 0
repeat $&nsteps
  if measured = 1
    let t0 = edges[k]
    let t1 = edges[k] + hold_s
    let tpre = t0 - 0.5e-6
    let tavg = t1 - 0.5e-6
    let from_code = codes_from[k]
    let to_code = codes_to[k]
    let kind = skewed[k]
    if (kind ne 0) and (kind ne 1) and (kind ne 2)
      echo "glitch: step $&from_code to $&to_code, skewed is $&kind, not 0, 1 or 2"
      let measured = 0
    end
  end

  * band
  if measured = 1
    let vinit = -1000
    let vfinal = -1000
    meas tran vinit avg v($probe) from=$&tpre to=$&t0
    meas tran vfinal avg v($probe) from=$&tavg to=$&t1
    let readable = (vinit gt -1000) * (vfinal gt -1000)
    if readable = 0
      echo "glitch: step $&from_code to $&to_code, v($probe) not read"
      let measured = 0
    end
  end
  if measured = 1
    let moved_lsb = (vfinal - vinit) / lsb
    if abs(moved_lsb - (to_code - from_code)) gt 0.5
      echo "glitch: step $&from_code to $&to_code moves v($probe) by $&moved_lsb LSB"
      let measured = 0
    end
  end

  * area and peak outside the band
  if measured = 1
    let hi = vfinal
    let lo = vinit
    if vinit gt vfinal
      let hi = vinit
      let lo = vfinal
    end
    let outside = (v($probe) - hi) * (v($probe) gt hi) + (lo - v($probe)) * (v($probe) lt lo)
    let area = -1
    let largest = -1
    meas tran area integ outside from=$&t0 to=$&t1
    meas tran largest max outside from=$&t0 to=$&t1
    if (area lt 0) or (largest lt 0)
      echo "glitch: step $&from_code to $&to_code, area or peak not read"
      let measured = 0
    end
  end
  if measured = 1
    let step_nvs = area * 1e9
    let step_lsb = largest / lsb
    if kind = 0
      echo "glitch step: code $&from_code to $&to_code, $&step_nvs nV*s, peak $&step_lsb LSB"
      let together_steps = together_steps + 1
      if step_nvs gt impulse_nvs
        let impulse_nvs = step_nvs
      end
      if step_lsb gt peak_lsb
        let peak_lsb = step_lsb
      end
    else
      if kind = 1
        echo "glitch step, D7 ahead: code $&from_code to $&to_code, $&step_nvs nV*s, peak $&step_lsb LSB"
      else
        echo "glitch step, D7 behind: code $&from_code to $&to_code, $&step_nvs nV*s, peak $&step_lsb LSB"
      end
      let skewed_steps = skewed_steps + 1
      if step_nvs gt skew_impulse_nvs
        let skew_impulse_nvs = step_nvs
      end
      if step_lsb gt skew_peak_lsb
        let skew_peak_lsb = step_lsb
      end
    end
  end
  let k = k + 1
end

if measured = 1
  if together_steps gt 0
    print impulse_nvs peak_lsb
  end
  if skewed_steps gt 0
    print skew_impulse_nvs skew_peak_lsb
  end
end
.endc
