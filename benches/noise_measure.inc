* Output noise density at 1 kHz and 100 kHz in nV/sqrt(Hz) and the total from the
* sweep's first to last frequency in uV rms. Needs the plots op_plot, density_plot
* (onoise_spectrum) and total_plot (onoise_total), and the code. The densities are
* read at the sweep's own points at 1 kHz and 100 kHz. An operating point more than
* 12 mV off the code's level prints no figure, nor does a sweep that misses 10 Hz,
* 1 kHz, 100 kHz or 1 MHz, nor a density that is zero (silent devices).
.control
set ok = 1
if ($?op_plot = 0) or ($?density_plot = 0) or ($?total_plot = 0) or ($?code = 0)
  echo "noise: a plot or the code is not named"
  set ok = 0
end

if $ok = 1
  setplot $op_plot
  let expected = @vrefl[dc] + $code * (@vrefh[dc] - @vrefl[dc]) / 256
  let op_error_mv = abs(out - expected) * 1000
  if op_error_mv > 12
    echo "noise: OUT's operating point is $&op_error_mv mV off its code's level"
    set ok = 0
  end
end

if $ok = 1
  setplot $density_plot
  let f = real(frequency)
  if (f[0] > 10.001) or (f[length(f) - 1] < 0.999e6)
    echo "noise: the sweep does not reach from 10 Hz to 1 MHz"
    set ok = 0
  end
end

if $ok = 1
  let density = onoise_spectrum
  let at_1k = abs(log10(f) - 3) lt 1e-6
  let at_100k = abs(log10(f) - 5) lt 1e-6
  if (mean(at_1k) * length(at_1k) <> 1) or (mean(at_100k) * length(at_100k) <> 1)
    echo "noise: the sweep has no point at 1 kHz or 100 kHz"
    set ok = 0
  end
end

if $ok = 1
  let density_1k = mean(density * at_1k) * length(f)
  let density_100k = mean(density * at_100k) * length(f)
  if (density_1k le 0) or (density_100k le 0)
    echo "noise: zero density"
    set ok = 0
  end
end

if $ok = 1
  setplot $total_plot
  set total = $&onoise_total
  setplot $density_plot
  let noise_1k_nv = density_1k * 1e9
  let noise_100k_nv = density_100k * 1e9
  let noise_uvrms = $total * 1e6
  print noise_1k_nv noise_100k_nv noise_uvrms
end
.endc
