gulch-string: start-up from power-up and from test mode
* Row startup. VDD and the references ramp from 0 in 1 us, the D pins with them;
* the 5 uA bias current comes on at 2 us, after VDD, from its own supply.
* Case wake=0: TEST low from power-up, timed from the bias current's arrival.
* Case wake=1: TEST high through power-up (buffer parked), then low at 10 us,
* timed from that edge. Each case at codes 0, 128 and 255. The figure is the
* slowest of the six, and fails when any case ends away from its code's level.

.include "dac_harness.inc"

.param code = 0
.param wake = 0
.func bit(n, k) {floor(n / 2**k) - 2 * floor(n / 2**(k + 1))}

* CODE AND MODE: the pins rise with VDD, behind 1 kOhm
VB0 B0 0 PWL(0 0 0.1u 0 1.1u {bit(code, 0) * vdd})
VB1 B1 0 PWL(0 0 0.1u 0 1.1u {bit(code, 1) * vdd})
VB2 B2 0 PWL(0 0 0.1u 0 1.1u {bit(code, 2) * vdd})
VB3 B3 0 PWL(0 0 0.1u 0 1.1u {bit(code, 3) * vdd})
VB4 B4 0 PWL(0 0 0.1u 0 1.1u {bit(code, 4) * vdd})
VB5 B5 0 PWL(0 0 0.1u 0 1.1u {bit(code, 5) * vdd})
VB6 B6 0 PWL(0 0 0.1u 0 1.1u {bit(code, 6) * vdd})
VB7 B7 0 PWL(0 0 0.1u 0 1.1u {bit(code, 7) * vdd})
RB0 B0 D0 1k
RB1 B1 D1 1k
RB2 B2 D2 1k
RB3 B3 D3 1k
RB4 B4 D4 1k
RB5 B5 D5 1k
RB6 B6 D6 1k
RB7 B7 D7 1k
VTEST TESTDRV 0 PWL(0 0 0.1u 0 1.1u {wake * vdd} 10u {wake * vdd} 10.001u 0)
RTEST TESTDRV TEST 1k
VPD PDDRV 0 0
RPD PDDRV PD 1k
VATEST ATEST 0 0

* Gear integration: with the trapezoidal rule at the 100 ns step OUT rang by about
* 1 mV round its final value for microseconds after the code-255 wake at ss_cold,
* and the band was left as late as 6.4 us; with Gear it is settled within 2 us.
.option method=gear

.control
save v(out) v(vrefh) v(vrefl)
let vsupply = @vdd[dc]
let vhigh = @vrefh[dc]
let vlow = @vrefl[dc]
set cases = ( )
foreach w 0 1
  foreach c 0 128 255
    alterparam wake = $w
    alterparam code = $c
    reset

    * The harness's supplies are DC sources and reset restores them, so each case
    * turns them into the ramps after its reset.
    alter @vdd[dc] = 0
    alter @vrefh[dc] = 0
    alter @vrefl[dc] = 0
    alter @vbiassup[dc] = 0
    alter @ibias[dc] = 0
    alter @vdd[pwl] = [ 0 0 0.1u 0 1.1u $&vsupply ]
    alter @vrefh[pwl] = [ 0 0 0.1u 0 1.1u $&vhigh ]
    alter @vrefl[pwl] = [ 0 0 0.1u 0 1.1u $&vlow ]
    alter @vbiassup[pwl] = [ 0 0 0.1u 0 1.1u $&vsupply ]
    alter @ibias[pwl] = [ 0 0 2u 0 2.1u 5u ]

    tran 10n 30u 0 100n
    let code = $c
    let t_start = 2e-6 + 8e-6 * $w
    set cases = ( $cases $curplot )
  end
end
.endc
.include "startup_measure.inc"
.end
