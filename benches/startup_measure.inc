* Start-up time and end level of each case, one transient a case to 30 us. Needs
* the list variable cases (the cases' plots), and in each plot the vectors code and
* t_start (when the case's timing begins) and the nodes out, vrefh and vrefl.
* A case's time runs from t_start until OUT last leaves a band of 0.5 LSB around
* its level, the average over the last 1 us. Its end error is that level against
* the code's ideal vrefl + code * lsb. A case that ends beyond the specification's
* offset limit of 12 mV fails the figure (start_us = 1000), and a case that can't
* be read prints no figure.
.control
setplot new
set results = $curplot
let start_us = 0
let end_error_mv = 0
let unread = 0

foreach case $cases
  setplot $case
  let last = length(time) - 1
  let tend = time[last]
  let vlevel = -1
  let t_us = -1
  if tend < 30e-6 - 1e-12
    echo "startup: case $case ends at $&tend s, before 30 us"
  else
    * level against the ideal
    let lsb = (v(vrefh)[last] - v(vrefl)[last]) / 256
    let ideal = v(vrefl)[last] + code * lsb
    meas tran vlevel avg v(out) from=29u to=30u
    let error_mv = abs(vlevel - ideal) * 1000

    * last exit from the band
    let err = abs(v(out) - vlevel) - lsb / 2
    let errmax = 1
    meas tran errmax max err from=$&t_start to=30u
    if errmax > 0
      let tlast = -1
      meas tran tlast when err=0 cross=LAST from=$&t_start to=30u
      if tlast ge t_start
        let t_us = (tlast - t_start) * 1e6
      end
    else
      let t_us = 0
    end
  end

  if vlevel = -1
    echo "startup: case $case, OUT's level not read"
    let {$results}.unread = 1
  else
    if t_us < 0
      echo "startup: case $case, code $&code: no exit from the band found"
      let {$results}.unread = 1
    else
      echo "start-up case: code $&code from $&t_start s: $&t_us us, level $&error_mv mV from ideal"
      let worst = {$results}.start_us
      if t_us > worst
        let {$results}.start_us = t_us
      end
      let worst = {$results}.end_error_mv
      if error_mv > worst
        let {$results}.end_error_mv = error_mv
      end
    end
  end
end

setplot $results
if end_error_mv > 12
  echo "startup: a case ends $&end_error_mv mV from its code's level"
  let start_us = 1000
end
if unread = 0
  print start_us end_error_mv
end
.endc
