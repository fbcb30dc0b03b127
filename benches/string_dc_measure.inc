* The 256 tap voltages of the string, SB then T1 to T255, as the vector vout, one entry
* a code, for linearity.inc. A tap missing from the plot leaves vout one entry long,
* so that no figure is printed.
.control
let vout = vector(256)
let missing = 0
let found = 0
let found = length(sb)
if found = 1
  let vout[0] = sb
else
  let missing = missing + 1
end
let k = 1
repeat 255
  let found = 0
  let found = length(t{$&k})
  if found = 1
    let vout[k] = t{$&k}
  else
    echo "string: tap t$&k is missing"
    let missing = missing + 1
  end
  let k = k + 1
end
if missing gt 0
  let vout = vector(1)
end
.endc
