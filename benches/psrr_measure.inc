* PSRR at 10 Hz, 10 kHz and 1 MHz and the output resistance at 10 Hz. Needs the
* plots op_plot (operating point), supply_plot (OUT's answer to 1 V on VDD) and
* current_plot (OUT's answer to 1 A into OUT), and the code. An operating point
* more than 12 mV off the code's level (a failed one) prints no figure, nor does a
* sweep that misses a frequency.
.control
set ok = 1
if ($?op_plot = 0) or ($?supply_plot = 0) or ($?current_plot = 0) or ($?code = 0)
  echo "psrr: a plot or the code is not named"
  set ok = 0
end

if $ok = 1
  setplot $op_plot
  let expected = @vrefl[dc] + $code * (@vrefh[dc] - @vrefl[dc]) / 256
  let op_error_mv = abs(out - expected) * 1000
  if op_error_mv > 12
    echo "psrr: OUT's operating point is $&op_error_mv mV off its code's level"
    set ok = 0
  end
end

if $ok = 1
  setplot $supply_plot
  let fsupply = real(frequency)
  if (fsupply[0] > 10.001) or (fsupply[length(fsupply) - 1] < 0.999e6)
    echo "psrr: the supply sweep does not reach from 10 Hz to 1 MHz"
    set ok = 0
  end
  setplot $current_plot
  let fcurrent = real(frequency)
  if fcurrent[0] > 10.001
    echo "psrr: the current sweep does not start at 10 Hz"
    set ok = 0
  end
end

if $ok = 1
  setplot $supply_plot
  let gain = abs(v(out))
  meas ac gain_dc find gain at=10
  meas ac gain_10k find gain at=10e3
  meas ac gain_1m find gain at=1e6
  set gain_dc = $&gain_dc
  set gain_10k = $&gain_10k
  set gain_1m = $&gain_1m

  * the figures are printed together in the current plot
  setplot $current_plot
  let impedance = abs(v(out))
  meas ac rout_ohm find impedance at=10
  let psrr_dc_db = -20 * log10($gain_dc)
  let psrr_10k_db = -20 * log10($gain_10k)
  let psrr_1m_db = -20 * log10($gain_1m)
  print psrr_dc_db psrr_10k_db psrr_1m_db rout_ohm
end
.endc
