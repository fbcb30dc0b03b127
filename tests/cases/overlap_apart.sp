overlap measure: pairs whose ranges do not meet
* The P tail falls through 90 % at 0.7 - 0.02 ln 9 = 0.656056 V, below the N tail's
* rise at 0.8 + 0.02 ln 9 = 0.843944 V, so the overlap is -187.889 mV and fails the
* row by its sign. The window, 0.640139 to 0.859861 V, lies inside neither edge.
VIN INP 0 PWL(0 0.05 0.05 0.05 1.75 1.75)
RIN INP 0 1k
.control
tran 1m 1.75 0.05 1m
let vin = v(inp)
let ip = 10u / (1 + exp((vin - 0.7) / 0.02))
let in = 10u / (1 + exp(-(vin - 0.8) / 0.02))
let itail = 10u * (1 - 0.05 * vin / 1.75)
let isw = itail / (1 + exp(-(vin - 0.75) / 0.05))
.endc
.include "../../benches/overlap_measure.inc"
.control
let tol = 0.1
let want = -187.889
set name = overlap_mv
.endc
.include "check.inc"
.control
let tol = 0.0001
let want = 0.656056
set name = p_hi_v
.endc
.include "check.inc"
.control
let want = 0.843944
set name = n_lo_v
.endc
.include "check.inc"
.control
let tol = 0
let want = 0
set name = window_inside
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
