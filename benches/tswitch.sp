ATEST switch: test-mode resistance and normal-mode leakage into TN
* ron_kohm: TEST = 1, OUT parked at 0 V, ATEST held 10 mV below TN, TN 0.2 to 1.4 V.
* leak_na: TEST = 0, OUT at TN plus the buffer's worst offset (+-12 mV),
* ATEST at 0 V and at VDD, TN 0.2 to 1.4 V.
.include "../spice/gs_atest.spice"

* supply and mode
vdd vdd 0 {vdd}
vtest test 0 {vdd}

* tree output, through an ammeter into the block
vtn tns 0 0.8
vleak tns tn 0

* buffer stand-in: follows TN with an offset, parked at 0 V when TEST = 1
vos os 0 0
bout out 0 v = (v(tns) + v(os))*(1 - v(test)/{vdd})

* tester: holds ATEST at its level in normal mode, 10 mV below TN in test mode
vlevel level 0 0
bat atp 0 v = v(level) + (v(tns) - 0.01 - v(level))*v(test)/{vdd}
vam atest atp 0

xa tn atest out test vdd 0 gs_atest

.control
* TEST MODE
dc vtn 0.2 1.4 0.01
let ron_kohm = vecmax(0.01/abs(i(vam)))/1000
print ron_kohm
let vhigh = v(vdd)[0]

* NORMAL MODE
alter vtest dc = 0
dc vtn 0.2 1.4 0.05 vos -0.012 0.012 0.024
let low = vecmax(abs(i(vleak)))
alter vlevel dc = $&dc1.vhigh
dc vtn 0.2 1.4 0.05 vos -0.012 0.012 0.024
let high = vecmax(abs(i(vleak)))
let leak_na = 1e9*(dc2.low + high + abs(dc2.low - high))/2
print leak_na
.endc
.end
