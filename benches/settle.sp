gulch-string: settling from code 0 to 255 and back
* Row settling: all eight D pins step together (1 ns edges behind 1 kOhm) from
* code 0 to code 255 at 2 us and back to 0 at 8 us; OUT drives 5 pF and 50 kOhm.
* The figure is the later of the two: the time from the pins' edge until OUT
* last leaves a band of 0.5 LSB around the value it holds at the end of the code.

.include "../spice/gulch_string.spice"
.include "../spice/gs_string.spice"
.include "../spice/gs_tree.spice"
.include "../spice/gs_bias.spice"
.include "../spice/gs_buffer.spice"
.include "../spice/gs_atest.spice"

.param lsb = {(vrefh - vrefl)/256}
VDD VDD 0 {vdd}
VREFH VREFH 0 {vrefh}
VREFL VREFL 0 {vrefl}
VBIASSUP BIASSUP 0 {vdd}
IBIAS BIASSUP IBIAS 5u

VSTEP B 0 PULSE(0 {vdd} 2u 1n 1n 6u 20u)
RB0 B D0 1k
RB1 B D1 1k
RB2 B D2 1k
RB3 B D3 1k
RB4 B D4 1k
RB5 B D5 1k
RB6 B D6 1k
RB7 B D7 1k
VTEST TESTDRV 0 0
RTEST TESTDRV TEST 1k
VATEST ATEST 0 0

XDAC VREFH VREFL IBIAS D0 D1 D2 D3 D4 D5 D6 D7 TEST OUT ATEST VDD 0 gulch_string
CLOAD OUT 0 5p
RLOAD OUT 0 50k

.control
save v(out) v(vrefh) v(vrefl)
tran 1n 14u 0 10n
let half = (v(vrefh)[0] - v(vrefl)[0]) / 512
meas tran vhigh avg v(out) from=7.5u to=8u
meas tran vlow avg v(out) from=13.5u to=14u
let errup = abs(v(out) - vhigh) - half
let errdown = abs(v(out) - vlow) - half
meas tran tup when errup=0 cross=LAST from=2u to=8u
meas tran tdown when errdown=0 cross=LAST from=8u to=14u
let up_ns = (tup - 2e-6) * 1e9
let down_ns = (tdown - 8e-6) * 1e9
let settle_ns = up_ns
if down_ns > up_ns
  let settle_ns = down_ns
end
print settle_ns up_ns down_ns
.endc
.end
