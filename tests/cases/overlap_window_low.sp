overlap measure: a window that starts below the N pair's edge
* Logistic tails over a sweep of the input: the P tail falls through 90 % of its
* 10 uA at 1.0 - 0.02 ln 9 = 0.956056 V and the N tail rises through it at
* 0.6 + 0.02 ln 9 = 0.643944 V, as in overlap_edges. The window is centred at
* 0.75 V, so its foot, 0.640139 V, lies 3.8 mV below the N pair's edge.
VIN INP 0 PWL(0 0.05 0.05 0.05 1.75 1.75)
RIN INP 0 1k
.control
tran 1m 1.75 0.05 1m
let vin = v(inp)
let ip = 10u / (1 + exp((vin - 1.0) / 0.02))
let in = 10u / (1 + exp(-(vin - 0.6) / 0.02))
let itail = 10u * (1 - 0.05 * vin / 1.75)
let isw = itail / (1 + exp(-(vin - 0.75) / 0.05))
.endc
.include "../../benches/overlap_measure.inc"
.control
let tol = 0.1
let want = 312.111
set name = overlap_mv
.endc
.include "check.inc"
.control
let tol = 0.0001
let want = 0.640139
set name = window_lo_v
.endc
.include "check.inc"
.control
let want = 0.859861
set name = window_hi_v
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
