endpoints measure: a record of 255 codes
* expect: endpoints: vout holds 255 points, not 256
* reject: zero_error_lsb =
VREFH VREFH 0 1.4
VREFL VREFL 0 0.2
RDUMMY VREFH 0 1k
.control
op
let code = vector(255)
let vout = 0.2 + code * 1.2 / 256
.endc
.include "../../benches/endpoints.inc"
.control
echo "CASE DONE"
.endc
.end
