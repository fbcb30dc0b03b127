pd measure: a record that ends before the last wake is read
* The signals of pd_known, but the transient stops at 35 us, inside the last wake's
* hold. No figure may be printed.
* expect: pd: the transient ends at
* reject: idd_ua =
* reject: wake_us =
.param lsb = {1.2/256}
.func hold(a, b) {(time >= a) * (time < b)}
.func wake(t0, ts, lvl) {lvl * hold(t0, t0 + 6.2u) * (1 - exp(-(time - t0) * ln(2*lvl/lsb) / ts))}
VDD VDD 0 1.8
BDD VDD 0 I = 100u*hold(0, 3u) + 0.3u*hold(3u, 6.5u) + 50u*hold(6.5u, 9u) + 0.5u*hold(9u, 12.5u)
+ + 120u*hold(12.5u, 41u)
VREFH VREFH 0 1.4
BREF VREFH 0 I = 16u*hold(0, 3u) + 3n*hold(3u, 6.5u) + 16u*hold(6.5u, 9u) + 2n*hold(9u, 12.5u)
+ + 16u*hold(12.5u, 41u)
VREFL VREFL 0 0.2
VATEST ATEST 0 0
BAT 0 ATEST I = 5n*hold(0, 3u) + 0.2n*hold(3u, 6.5u) + 5n*hold(6.5u, 9u) - 0.4n*hold(9u, 12.5u)
+ + 5n*hold(12.5u, 41u)
BOUT OUT 0 V = wake(14u, 0.7u, 0.2 + 1m) + wake(24u, 1.6u, 0.2 + 128*lsb - 2m)
+ + wake(34u, 1.1u, 0.2 + 255*lsb + 3m)
ROUT OUT 0 1k

.control
tran 10n 35u 0 10n
compose idle_from values 4e-6 10e-6
compose idle_to values 6e-6 12e-6
compose wake_at values 14e-6 24e-6 34e-6
compose wake_to values 20e-6 30e-6 40e-6
compose wake_codes values 0 128 255
.endc
.include "../../benches/pd_measure.inc"
.control
echo "CASE DONE"
.endc
.end
