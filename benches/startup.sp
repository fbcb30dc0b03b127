gulch-string: start-up from power-up, test mode and power-down
* Rows startup and startup_level. VDD and the references ramp from 0 in 1 us, the
* D, TEST and PD pins with them; the 5 uA bias current comes on at 2 us, after
* VDD, from its own supply. Each case is one transient to 30 us, timed from the
* edge that ends it:
* mode 0: TEST and PD low from power-up, from the bias current's arrival
* mode 1: TEST high through power-up (follower parked), low at 10 us
* mode 2: PD high through power-up, low at 10 us
* mode 3: TEST and PD high through power-up; TEST low at 8 us, PD at 10 us
* mode 4: TEST and PD high through power-up; PD low at 8 us, TEST at 10 us
* mode 5: normal from power-up at code 127; at 6 us PD rises on the same edge
*         as the code's change to 128, every bit at once; PD low at 10 us
* Modes 0 and 1 run at codes 0, 128 and 255. Of the power-down modes, whose
* wake the pd bench times at all three codes, each runs at one: 2 at 255 (the
* N pair alone lifts OUT from 0 V), 3 at 128, 4 at 0 and 5 at the major carry.
* The figure is the slowest case, and fails when any ends away from its level.

.include "../spice/gulch_string.spice"
.include "../spice/gs_string.spice"
.include "../spice/gs_tree.spice"
.include "../spice/gs_bias.spice"
.include "../spice/gs_buffer.spice"
.include "../spice/gs_atest.spice"
.include "dac_load.inc"

.param code = 0
.param code0 = 0
.param test0 = 0
.param tfall = 10u
.param pd0 = 0
.param pd1 = 0
.param pdfall = 10u
.func bit(n, k) {floor(n / 2**k) - 2 * floor(n / 2**(k + 1))}

* SUPPLIES AND REFERENCES: ramps from 0, the bias current after VDD
VDD VDD 0 PWL(0 0 0.1u 0 1.1u {vdd})
VREFH VREFH 0 PWL(0 0 0.1u 0 1.1u {vrefh})
VREFL VREFL 0 PWL(0 0 0.1u 0 1.1u {vrefl})
VBIASSUP BIASSUP 0 PWL(0 0 0.1u 0 1.1u {vdd})
IBIAS BIASSUP IBIAS PWL(0 0 2u 0 2.1u 5u)

* CODE: the pins rise with VDD to code0 and change to code at 6 us, behind 1 kOhm
VB0 B0 0 PWL(0 0 0.1u 0 1.1u {bit(code0, 0) * vdd} 6u {bit(code0, 0) * vdd} 6.001u {bit(code, 0) * vdd})
VB1 B1 0 PWL(0 0 0.1u 0 1.1u {bit(code0, 1) * vdd} 6u {bit(code0, 1) * vdd} 6.001u {bit(code, 1) * vdd})
VB2 B2 0 PWL(0 0 0.1u 0 1.1u {bit(code0, 2) * vdd} 6u {bit(code0, 2) * vdd} 6.001u {bit(code, 2) * vdd})
VB3 B3 0 PWL(0 0 0.1u 0 1.1u {bit(code0, 3) * vdd} 6u {bit(code0, 3) * vdd} 6.001u {bit(code, 3) * vdd})
VB4 B4 0 PWL(0 0 0.1u 0 1.1u {bit(code0, 4) * vdd} 6u {bit(code0, 4) * vdd} 6.001u {bit(code, 4) * vdd})
VB5 B5 0 PWL(0 0 0.1u 0 1.1u {bit(code0, 5) * vdd} 6u {bit(code0, 5) * vdd} 6.001u {bit(code, 5) * vdd})
VB6 B6 0 PWL(0 0 0.1u 0 1.1u {bit(code0, 6) * vdd} 6u {bit(code0, 6) * vdd} 6.001u {bit(code, 6) * vdd})
VB7 B7 0 PWL(0 0 0.1u 0 1.1u {bit(code0, 7) * vdd} 6u {bit(code0, 7) * vdd} 6.001u {bit(code, 7) * vdd})
RB0 B0 D0 1k
RB1 B1 D1 1k
RB2 B2 D2 1k
RB3 B3 D3 1k
RB4 B4 D4 1k
RB5 B5 D5 1k
RB6 B6 D6 1k
RB7 B7 D7 1k

* MODE: TEST rises with VDD to test0 and falls at tfall; PD rises with VDD to pd0,
* is pd1 from 6 us and falls at pdfall. ATEST held at 0 V by the tester.
VTEST TESTDRV 0 PWL(0 0 0.1u 0 1.1u {test0 * vdd} {tfall} {test0 * vdd} {tfall + 1n} 0)
RTEST TESTDRV TEST 1k
VPD PDDRV 0 PWL(0 0 0.1u 0 1.1u {pd0 * vdd} 6u {pd0 * vdd} 6.001u {pd1 * vdd}
+ {pdfall} {pd1 * vdd} {pdfall + 1n} 0)
RPD PDDRV PD 1k
VATEST ATEST 0 0

* Gear integration: with the trapezoidal rule at the 100 ns step OUT rang by about
* 1 mV round its final value for microseconds after the code-255 wake at ss_cold,
* and the band was left as late as 6.4 us; with Gear it is settled within 2 us.
* KLU, as in the sweep, for its speed.
.option method=gear klu

.control
save v(out) v(vrefh) v(vrefl)
set cases = ( )
* one entry a case
compose m_mode values 0 0 0 1 1 1 2 3 4 5
compose m_code0 values 0 128 255 0 128 255 255 128 0 127
compose m_code values 0 128 255 0 128 255 255 128 0 128
compose m_test0 values 0 0 0 1 1 1 0 1 1 0
compose m_tfall values 10u 10u 10u 10u 10u 10u 10u 8u 10u 10u
compose m_pd0 values 0 0 0 0 0 0 1 1 1 0
compose m_pd1 values 0 0 0 0 0 0 1 1 1 1
compose m_pdfall values 10u 10u 10u 10u 10u 10u 10u 10u 8u 10u
compose m_start values 2u 2u 2u 10u 10u 10u 10u 10u 10u 10u
let n = 0
repeat 10
  * the case's values, read in the constants' plot where the lists are
  let now_code0 = m_code0[n]
  let now_code = m_code[n]
  let now_test0 = m_test0[n]
  let now_tfall = m_tfall[n]
  let now_pd0 = m_pd0[n]
  let now_pd1 = m_pd1[n]
  let now_pdfall = m_pdfall[n]
  let now_mode = m_mode[n]
  alterparam code0 = $&now_code0
  alterparam code = $&now_code
  alterparam test0 = $&now_test0
  alterparam tfall = $&now_tfall
  alterparam pd0 = $&now_pd0
  alterparam pd1 = $&now_pd1
  alterparam pdfall = $&now_pdfall
  reset
  tran 10n 30u 0 100n
  echo "start-up case $curplot: mode $&now_mode, code $&now_code0 then $&now_code"
  let code = m_code[n]
  let t_start = m_start[n]
  set cases = ( $cases $curplot )
  setplot const
  let n = n + 1
end
.endc
.include "startup_measure.inc"
.end
