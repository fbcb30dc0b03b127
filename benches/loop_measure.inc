* Loop gain T = -v(out)/v(inn) of a loop broken by a source between OUT and INN,
* read with the resistor RLOAD at 50 kOhm and open. Prints the worse phase margin,
* 180 degrees plus T's phase where |T| first falls through 0 dB, and the lower
* gain at 10 Hz. A run whose gain never falls through 0 dB, or whose feedback is
* positive at 10 Hz, prints no figure.
.control
save v(out) v(inn)
let pm_deg = 1000
let dcgain_db = 1000
let measured = 1
foreach rload 50k 1e15
  alter rload resistance = $rload
  ac dec 40 10 1g
  let t = -v(out) / v(inn)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let ugf = -1
  meas ac ugf when tdb=0 fall=1
  meas ac gain10 find tdb at=10
  meas ac phase10 find tph at=10
  if ugf < 0
    echo "loop with RLOAD $rload: the gain never falls through 0 dB"
    let measured = 0
  else
    if abs(phase10) > 90
      echo "loop with RLOAD $rload: feedback is positive at 10 Hz, phase $&phase10 deg"
      let measured = 0
    else
      meas ac phu find tph at=ugf
      let pm = 180 + phu
      let ugf_mhz = ugf / 1e6
      echo "loop with RLOAD $rload: pm $&pm deg, ugf $&ugf_mhz MHz, gain $&gain10 dB at 10 Hz"
      if pm < pm_deg
        let pm_deg = pm
      end
      if gain10 < dcgain_db
        let dcgain_db = gain10
      end
    end
  end
end
if measured = 1
  print pm_deg dcgain_db
end
.endc
