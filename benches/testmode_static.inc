* Static ATEST of the codes that the test-mode run samples: TEST high, the D
* pins from DC sources that the bench script sets code by code, ATEST into the
* tester's 100 MOhm.

VTEST TEST 0 {vdd}
VPD PD 0 0
VD0 D0 0 0
VD1 D1 0 0
VD2 D2 0 0
VD3 D3 0 0
VD4 D4 0 0
VD5 D5 0 0
VD6 D6 0 0
VD7 D7 0 0
RTESTER ATEST 0 100Meg
