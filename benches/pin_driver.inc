* Bench pin driver: two minimum-size inverters of the kit between an ideal
* stimulus and a D or TEST pin, so the pin sees real CMOS edges.
.subckt pin_driver IN PIN VDD VSS
XMP1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 PIN MID VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 PIN MID VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pin_driver
