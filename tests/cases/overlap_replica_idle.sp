overlap replica check: a switch that never carries
* The switch replica stays under a tenth of the tail over the whole sweep, so
* the check has nothing to compare and prints no figure.
* expect: overlap: the switch replica never carries
* reject: replica_error_pct =
VIN INP 0 PWL(0 0.05 0.05 0.05 1.75 1.75)
RIN INP 0 1k
.control
tran 1m 1.75 0.05 1m
let vin = v(inp)
let itail = 10u + 0 * vin
let isw = 0.5u + 0 * vin
let idiode = isw
.endc
.include "../../benches/overlap_replica.inc"
.control
echo "CASE DONE"
.endc
.end
