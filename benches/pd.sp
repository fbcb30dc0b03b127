gulch-string: power-down current, leakage and wake
* Rows pd_idd, pd_iref, pd_atest and pd_wake. PD is high from the start at code
* 255. The currents from VDD and VREFH and into the tester's 0 V source on ATEST
* are averaged over the last 2 us of two 6 us idle holds, TEST low and then TEST
* high. PD then falls three times, at codes 0, 128 and 255 set while it is high,
* and each wake is timed from PD's edge until OUT last leaves a band of 0.5 LSB
* around the level it holds over the last 1 us before PD rises again.

.include "dac_harness.inc"

* CODE: D0 to D6 share one waveform, D7 its own; codes 255, 0, 128, 255, changed
* while PD is high, 1 ns edges behind 1 kOhm
VLOW BLOW 0 PWL(0 {vdd} 12u {vdd} 12.001u 0 31u 0 31.001u {vdd})
VMSB BMSB 0 PWL(0 {vdd} 12u {vdd} 12.001u 0 21u 0 21.001u {vdd})
RB0 BLOW D0 1k
RB1 BLOW D1 1k
RB2 BLOW D2 1k
RB3 BLOW D3 1k
RB4 BLOW D4 1k
RB5 BLOW D5 1k
RB6 BLOW D6 1k
RB7 BMSB D7 1k

* MODE: TEST high from 6 to 12 us; PD high until 14 us, then from 20 to 24 us
* and from 30 to 34 us. ATEST held at 0 V as a tester does.
VTEST TESTDRV 0 PWL(0 0 6u 0 6.001u {vdd} 12u {vdd} 12.001u 0)
RTEST TESTDRV TEST 1k
VPD PDDRV 0 PWL(0 {vdd} 14u {vdd} 14.001u 0 20u 0 20.001u {vdd} 24u {vdd} 24.001u 0
+ 30u 0 30.001u {vdd} 34u {vdd} 34.001u 0)
RPD PDDRV PD 1k
VATEST ATEST 0 0

* Gear integration and KLU, as in the other code benches
.option method=gear klu

.control
save v(out) v(vrefh) v(vrefl) i(vdd) i(vrefh) i(vatest)
save v(xdac.sb) v(xdac.tn) v(xdac.vbn) v(xdac.park) v(xdac.vsw)
tran 10n 40u 0 50n
compose idle_from values 4e-6 10e-6
compose idle_to values 6e-6 12e-6
compose wake_at values 14e-6 24e-6 34e-6
compose wake_to values 20e-6 30e-6 40e-6
compose wake_codes values 0 128 255
.endc
.include "pd_measure.inc"
.end
