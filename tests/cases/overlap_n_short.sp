overlap measure: an N tail that never reaches 90 %
* The N tail levels off at 85 % of the full tail, as a mirror in triode would leave
* it, so the N pair's edge is never crossed and no figure may be printed.
* expect: overlap: an edge lies outside the sweep
* reject: overlap_mv =
* reject: window_inside =
VIN INP 0 PWL(0 0.05 0.05 0.05 1.75 1.75)
RIN INP 0 1k
.control
tran 1m 1.75 0.05 1m
let vin = v(inp)
let ip = 10u / (1 + exp((vin - 1.0) / 0.02))
let in = 8.5u / (1 + exp(-(vin - 0.6) / 0.02))
let itail = 10u * (1 - 0.05 * vin / 1.75)
let isw = itail / (1 + exp(-(vin - 0.8) / 0.05))
.endc
.include "../../benches/overlap_measure.inc"
.control
echo "CASE DONE"
.endc
.end
