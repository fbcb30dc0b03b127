* Closed-loop answer H = v(out)/v($input), the follower's input node named by the
* variable input, from the AC plots loaded_plot and unloaded_plot. Its peaking is printed; its damping is read where H's phase first
* reaches -90 degrees, where a second-order loop has |H| = 1/(2 z), and z is
* printed as the phase margin of that loop, PM = atan(2 z / sqrt(sqrt(1 + 4 z^4) -
* 2 z^2)). From kick_plot, a transient whose OUT is kicked at kick_at: the ringing
* in the last 500 ns must be under a tenth of the largest excursion after the
* kick, or no figure is printed. Prints peaking_db (the larger of the two loads)
* and pm_closed_deg (the lesser).
.control
set ok = 1
if ($?loaded_plot = 0) or ($?unloaded_plot = 0) or ($?kick_plot = 0) or ($?input = 0)
  echo "peaking: a plot or the input node is not named"
  set ok = 0
end

set worst_peak = -1000
set worst_zeta = 1000
if $ok = 1
  foreach plot $loaded_plot $unloaded_plot
    setplot $plot
    let f = real(frequency)
    if (f[0] > 10.001) or (f[length(f) - 1] < 0.999e8)
      echo "peaking: the sweep does not reach from 10 Hz to 100 MHz"
      set ok = 0
    end
    if $ok = 1
      let h = v(out) / v($input)
      let hmag = abs(h)
      let hph = 180 / pi * cph(h)
      let peak = db(vecmax(hmag)) - db(hmag[0])
      if peak > $worst_peak
        set worst_peak = $&peak
      end
      let f90 = -1
      meas ac f90 when hph=-90 fall=1
      if f90 le 0
        echo "peaking: the closed loop's phase never reaches -90 degrees"
        set ok = 0
      end
    end
    if $ok = 1
      meas ac h90 find hmag at=$&f90
      let zeta = 1 / (2 * h90)
      if zeta < $worst_zeta
        set worst_zeta = $&zeta
      end
    end
  end
end

if $ok = 1
  setplot $kick_plot
  let tend = time[length(time) - 1]
  if tend < kick_at + 1.5e-6
    echo "peaking: the kick's record ends too soon"
    set ok = 0
  end
end

if $ok = 1
  let before_from = kick_at - 500e-9
  let late_from = tend - 500e-9
  meas tran level_before avg v(out) from=$&before_from to=$&kick_at
  let deviation = abs(v(out) - level_before)
  meas tran kick_peak max deviation from=$&kick_at to=$&tend
  meas tran ring_late max deviation from=$&late_from to=$&tend
  if (kick_peak le 0) or (ring_late > 0.1 * kick_peak)
    echo "peaking: OUT still rings after the kick"
    set ok = 0
  end
end

if $ok = 1
  let peaking_db = $worst_peak
  let zeta = $worst_zeta
  let pm_closed_deg = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
  print peaking_db pm_closed_deg
end
.endc
