linearity measure: a record one code short
* A vector of 255 codes must print no figure.
* expect: linearity: vout holds 255 points, not 256
* reject: dnl_lsb =
* reject: inl_lsb =
* reject: mono_steps =
VDUMMY A 0 0
RDUMMY A 0 1k
.control
op
let code = vector(255)
let vout = 0.2 + code * 1.2 / 256
.endc
.include "../../benches/linearity.inc"
.control
echo "CASE DONE"
.endc
.end
