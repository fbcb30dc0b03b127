gulch-string: start-up from power-up and from test mode
* Row startup. VDD and the references ramp from 0 in 1 us, the D pins with them;
* the 5 uA bias current comes on at 2 us, after VDD, from its own supply.
* Case wake=0: TEST low from power-up, timed from the bias current's arrival.
* Case wake=1: TEST high through power-up (buffer parked), then low at 10 us,
* timed from that edge. Each case at codes 0, 128 and 255. The time is until OUT
* last leaves a band of 0.5 LSB around the value it holds at 30 us; the figure
* is the worst of the six.

.include "../spice/gulch_string.spice"
.include "../spice/gs_string.spice"
.include "../spice/gs_tree.spice"
.include "../spice/gs_bias.spice"
.include "../spice/gs_buffer.spice"
.include "../spice/gs_atest.spice"

.param code = 0
.param wake = 0
.func bit(n, k) {floor(n / 2**k) - 2 * floor(n / 2**(k + 1))}

VDD VDD 0 PWL(0 0 0.1u 0 1.1u {vdd})
VREFH VREFH 0 PWL(0 0 0.1u 0 1.1u {vrefh})
VREFL VREFL 0 PWL(0 0 0.1u 0 1.1u {vrefl})
VBIASSUP BIASSUP 0 PWL(0 0 0.1u 0 1.1u {vdd})
IBIAS BIASSUP IBIAS PWL(0 0 2u 0 2.1u 5u)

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
VATEST ATEST 0 0

XDAC VREFH VREFL IBIAS D0 D1 D2 D3 D4 D5 D6 D7 TEST OUT ATEST VDD 0 gulch_string
CLOAD OUT 0 5p
RLOAD OUT 0 50k

.control
save v(out) v(vrefh) v(vrefl)
let start_us = 0
let case = 0
foreach w 0 1
  foreach c 0 128 255
    alterparam wake = $w
    alterparam code = $c
    reset
    tran 10n 30u 0 100n
    let half = (v(vrefh)[length(time) - 1] - v(vrefl)[length(time) - 1]) / 512
    meas tran vfinal avg v(out) from=29u to=30u
    let err = abs(v(out) - vfinal) - half
    if $w = 0
      meas tran tlast when err=0 cross=LAST from=2u to=30u
      let t_us = (tlast - 2e-6) * 1e6
    else
      meas tran tlast when err=0 cross=LAST from=10u to=30u
      let t_us = (tlast - 10e-6) * 1e6
    end
    echo "start-up case: wake $w, code $c, $&t_us us"
    if t_us > start_us
      let start_us = t_us
    end
  end
end
print start_us
.endc
.end
