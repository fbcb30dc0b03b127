string_dc measure: a tap missing from the plot
* An ideal ladder without T77: the measurement names the tap and prints no figure.
* expect: string: tap t77 is missing
* expect: linearity: vout holds 1 points, not 256
* reject: dnl_lsb =
* reject: inl_lsb =
VDUMMY A 0 0
RDUMMY A 0 1k
.control
op
let l = 1.2 / 256
let sb = 0.2
let k = 1
repeat 255
  if k ne 77
    let t{$&k} = 0.2 + k * l
  end
  let k = k + 1
end
.endc
.include "../../benches/string_dc_measure.inc"
.include "../../benches/linearity.inc"
.control
echo "CASE DONE"
.endc
.end
