overlap replica check: a diode replica one finger short
* The switch takes a logistic share of a 10 uA tail centred at 0.8 V; the diode
* replica reads 7/8 of it, as with a finger missing, so where the switch carries
* more than 1 uA the largest difference is 1/8 of its 10 uA peak near 1.75 V:
* 100 x 1.25 uA x (1 / (1 + exp(-0.95 / 0.05))) / 10 uA = 12.5 %. Below 0.69 V,
* where the switch carries less than a tenth, a larger stray current on the diode
* must not count.
VIN INP 0 PWL(0 0.05 0.05 0.05 1.75 1.75)
RIN INP 0 1k
.control
tran 1m 1.75 0.05 1m
let vin = v(inp)
let itail = 10u + 0 * vin
let isw = itail / (1 + exp(-(vin - 0.8) / 0.05))
let idiode = 0.875 * isw + 5u * (vin lt 0.6)
.endc
.include "../../benches/overlap_replica.inc"
.control
let tol = 0.01
let want = 12.5
set name = replica_error_pct
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
