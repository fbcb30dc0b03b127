* Offset at code 128: OUT averaged from avg_from to avg_to of a finished
* transient, against VREFL + 128 LSB with the LSB from the references as the
* bench drives them (0.8 V at 0.2 and 1.4 V). Needs v(out), v(vrefh), v(vrefl)
* and the vectors avg_from and avg_to. A record that ends inside the window or
* lacks a node prints no figure. offset_mv is the magnitude, which the row
* limits; signed_offset_mv keeps the sign.
.control
let measured = 1
let tend = time[length(time) - 1]
if tend < avg_to - 1e-12
  echo "offset: the transient ends at $&tend s, before the window ends"
  let measured = 0
end

let vout128 = -1000
let vhigh = -1000
let vlow = -1000
if measured = 1
  meas tran vout128 avg v(out) from=$&avg_from to=$&avg_to
  meas tran vhigh avg v(vrefh) from=$&avg_from to=$&avg_to
  meas tran vlow avg v(vrefl) from=$&avg_from to=$&avg_to
  if (vout128 = -1000) or (vhigh = -1000) or (vlow = -1000)
    echo "offset: v(out), v(vrefh) or v(vrefl) not read"
    let measured = 0
  end
end

if measured = 1
  let ideal = vlow + 128 * (vhigh - vlow) / 256
  let offset_mv = abs(vout128 - ideal) * 1000
  let signed_offset_mv = (vout128 - ideal) * 1000
  print offset_mv signed_offset_mv
end
.endc
