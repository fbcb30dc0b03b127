* Loop gain T = -v(out)/v(inn) of a loop broken by a source between OUT and INN,
* read with the resistor RLOAD at 50 kOhm and open. Prints the worse phase margin,
* 180 degrees plus T's phase where |T| first falls through 0 dB, and the lower
* gain at 10 Hz. A run whose gain never falls through 0 dB, or whose feedback is
* positive at 10 Hz, prints no figure.
* The gain margin is -|T| in dB where T's phase first falls through -180 degrees;
* gm_db is the worse of the two loads. Where the phase stays above -180 degrees up
* to the sweep's top, the margin is read as the loop's attenuation at the top,
* which bounds it from below as long as |T| keeps falling: a top at which |T| is
* not below 0 dB and falling leaves the margin unbounded, and gm_db is not printed.
.control
save v(out) v(inn)
let pm_deg = 1000
let dcgain_db = 1000
let gm_db = 1000
let measured = 1
let gm_read = 1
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
    let gm_read = 0
  else
    if abs(phase10) > 90
      echo "loop with RLOAD $rload: feedback is positive at 10 Hz, phase $&phase10 deg"
      let measured = 0
      let gm_read = 0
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

      * gain margin
      let least_phase = vecmin(tph)
      if least_phase < -180
        meas ac f180 when tph=-180 fall=1
        meas ac g180 find tdb at=f180
        let gm = -g180
        let f180_mhz = f180 / 1e6
        echo "loop with RLOAD $rload: gain margin $&gm dB, phase -180 deg at $&f180_mhz MHz"
      else
        let ntop = length(tdb) - 1
        let gtop = tdb[ntop]
        let gbelow = tdb[ntop - 1]
        let gm = -gtop
        if (gtop < 0) and (gtop < gbelow)
          echo "loop with RLOAD $rload: phase above -180 deg up to the sweep's top (least $&least_phase deg), gain margin at least $&gm dB, the attenuation there"
        else
          echo "loop with RLOAD $rload: phase above -180 deg up to the sweep's top, where |T| is $&gtop dB and not falling: gain margin unbounded"
          let gm_read = 0
        end
      end
      if gm < gm_db
        let gm_db = gm
      end
    end
  end
end
if measured = 1
  print pm_deg dcgain_db
end
if gm_read = 1
  print gm_db
end
.endc
