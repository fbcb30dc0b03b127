overlap measure: both pairs' edges and a window inside the common range
* Logistic tails over a sweep of the input: the P tail falls through 90 % of its
* 10 uA at 1.0 - 0.02 ln 9 = 0.956056 V and the N tail rises through it at
* 0.6 + 0.02 ln 9 = 0.643944 V, so the overlap is 312.111 mV. The switch takes
* 10 % and 90 % of a tail that droops 5 % over the sweep at 0.8 -+ 0.05 ln 9,
* 0.690139 and 0.909861 V, inside that range. The P tail also dips to 80 % near
* 0.3 V and recovers, so only its last fall is the edge.
VIN INP 0 PWL(0 0.05 0.05 0.05 1.75 1.75)
RIN INP 0 1k
.control
tran 1m 1.75 0.05 1m
let vin = v(inp)
let ip = 10u / (1 + exp((vin - 1.0) / 0.02)) * (1 - 0.2 * exp(-((vin - 0.3) / 0.03)^2))
let in = 10u / (1 + exp(-(vin - 0.6) / 0.02))
let itail = 10u * (1 - 0.05 * vin / 1.75)
let isw = itail / (1 + exp(-(vin - 0.8) / 0.05))
.endc
.include "../../benches/overlap_measure.inc"
.control
let tol = 0.1
let want = 312.111
set name = overlap_mv
.endc
.include "check.inc"
.control
let tol = 1e-4
let want = 0.956056
set name = p_hi_v
.endc
.include "check.inc"
.control
let want = 0.643944
set name = n_lo_v
.endc
.include "check.inc"
.control
let want = 0.690139
set name = window_lo_v
.endc
.include "check.inc"
.control
let want = 0.909861
set name = window_hi_v
.endc
.include "check.inc"
.control
let tol = 0
let want = 1
set name = window_inside
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
