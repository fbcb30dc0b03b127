* Test-mode run of the whole DAC on transistors, driven by the code-ramp
* sequencer's RTL in Icarus through d_cosim (the bench script supplies the
* model line `seq`, built from testmode_tester.sv round the sequencer). The
* sequencer's D and the tester's TEST reach the DAC's pins through two kit
* inverters each, as from real output drivers. ATEST carries the tester's
* 100 MOhm and 20 pF.

* SEQUENCER AND TESTER
* The outputs rise and fall in 1 ns into the pin drivers.
.model spare_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
VSPARE SPARE 0 0
ASPARE [SPARE] [SPARE_D] spare_in
ASEQ [SPARE_D] [Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 STROBE_D TEST_D] seq
AOUT [Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 STROBE_D TEST_D] [B7 B6 B5 B4 B3 B2 B1 B0 STROBE BTEST] seq_out

* PIN DRIVERS
XPTEST BTEST TEST VDD 0 pin_driver
VPD PDDRV 0 0
RPD PDDRV PD 1k
XP0 B0 D0 VDD 0 pin_driver
XP1 B1 D1 VDD 0 pin_driver
XP2 B2 D2 VDD 0 pin_driver
XP3 B3 D3 VDD 0 pin_driver
XP4 B4 D4 VDD 0 pin_driver
XP5 B5 D5 VDD 0 pin_driver
XP6 B6 D6 VDD 0 pin_driver
XP7 B7 D7 VDD 0 pin_driver

* TESTER LOAD
CTESTER ATEST 0 20p
RTESTER ATEST 0 100Meg
