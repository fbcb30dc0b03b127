gulch-string: conduction ranges of the follower's two input pairs
* Row overlap and the project's row overlap_window. Three copies of the follower
* share one bias and one input, each closed OUT to INN into 5 pF and 50 kOhm:
*  XBUFP: VSW held at VDD, so the handover switch is off and the P pair has the
*         whole tail; its range is where the tail keeps 90 % of its current.
*  XBUFN: VSW held at 0 V, so the switch takes the tail and the N mirror gives
*         it to the N pair; its range is where the N tail keeps 90 % of it.
*  XBUF:  VSW from gs_bias, as in the DAC; the handover window is where the
*         switch carries between 10 % and 90 % of the tail.
* The overlap is the width of the input range where either pair alone runs with
* its full tail; the window must lie inside that range (window_inside = 1).

.include "../spice/gs_bias.spice"
.include "../spice/gs_buffer.spice"

VDD VDD 0 {vdd}
VBIASSUP BIASSUP 0 {vdd}
IBIAS BIASSUP IBIAS 5u
VTEST TEST 0 0
VPD PD 0 0
* The input is ramped at 1 V/s in a transient rather than swept by .dc, and the
* ramp is the time itself from 0.05 to 1.75 s, so that a crossing's time reads as
* the input voltage: ngspice in HSPICE mode solves each point of a .dc afresh,
* with gmin stepping at every point on the extracted followers, while the
* transient starts each point from the last. The currents that charge the
* inputs at 1 V/s are picoamperes, against tails of microamperes.
VIN INP 0 PWL(0 0.05 0.05 0.05 1.75 1.75)
VSWOFF SWOFF 0 {vdd}
VSWON SWON 0 0

XBIAS IBIAS VBN VBP VCN VCP VSW PARK TEST PD VDD 0 gs_bias
XBUFP INP OUTP OUTP VBN VBP VCN VCP SWOFF PARK VDD 0 gs_buffer
XBUFN INP OUTN OUTN VBN VBP VCN VCP SWON PARK VDD 0 gs_buffer
XBUF INP OUT OUT VBN VBP VCN VCP VSW PARK VDD 0 gs_buffer
CLOADP OUTP 0 5p
RLOADP OUTP 0 50k
CLOADN OUTN 0 5p
RLOADN OUTN 0 50k
CLOAD OUT 0 5p
RLOAD OUT 0 50k

* TAIL AND SWITCH CURRENTS BY REPLICA
* The extracted follower renumbers its devices, so their currents are not read
* from the block. Each replica is a kit device of the block's own size whose
* terminals sit at copies of the block's labelled nets (SP, SN, NTG) and of the
* bias nets, made by voltage-controlled sources that draw nothing from them. The
* extraction carries capacitance only, so at DC each replica carries its
* original's current, which the 0 V source in series with it reads. The replicas
* must keep the buffer's sizes: replica_error_pct compares the switch replica with
* the diode replica that its current flows into, so a stale size shows there.
ESP_OFF SP_OFF 0 XBUFP.SP 0 1
ESN_ON SN_ON 0 XBUFN.SN 0 1
ENTG_ON NTG_ON 0 XBUFN.NTG 0 1
ESP_DAC SP_DAC 0 XBUF.SP 0 1
ENTG_DAC NTG_DAC 0 XBUF.NTG 0 1
EVBP VBP_COPY 0 VBP 0 1
EVSW VSW_COPY 0 VSW 0 1

* P tail, switch held off: the eight fingers of XMPT1-4
VPTAIL VDD PTAIL 0
XRPT1 SP_OFF VBP_COPY PTAIL VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XRPT2 SP_OFF VBP_COPY PTAIL VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XRPT3 SP_OFF VBP_COPY PTAIL VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XRPT4 SP_OFF VBP_COPY PTAIL VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XRPT5 SP_OFF VBP_COPY PTAIL VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XRPT6 SP_OFF VBP_COPY PTAIL VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XRPT7 SP_OFF VBP_COPY PTAIL VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XRPT8 SP_OFF VBP_COPY PTAIL VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58

* N tail, switch held on: the eight fingers of XMNT
VNTAIL SN_ON NTAIL 0
XRNT1 NTAIL NTG_ON 0 0 sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRNT2 NTAIL NTG_ON 0 0 sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRNT3 NTAIL NTG_ON 0 0 sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRNT4 NTAIL NTG_ON 0 0 sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRNT5 NTAIL NTG_ON 0 0 sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRNT6 NTAIL NTG_ON 0 0 sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRNT7 NTAIL NTG_ON 0 0 sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRNT8 NTAIL NTG_ON 0 0 sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* tail as in the DAC: the eight fingers of XMPT1-4
VTAIL VDD TAIL 0
XRT1 SP_DAC VBP_COPY TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XRT2 SP_DAC VBP_COPY TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XRT3 SP_DAC VBP_COPY TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XRT4 SP_DAC VBP_COPY TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XRT5 SP_DAC VBP_COPY TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XRT6 SP_DAC VBP_COPY TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XRT7 SP_DAC VBP_COPY TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
XRT8 SP_DAC VBP_COPY TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=12.5 L=2 ad=3.625 as=3.625 pd=25.58 ps=25.58

* switch as in the DAC: four of XMSW, body on the copy of SP
VSWITCH SP_DAC SWITCH 0
XRSW1 NTG_DAC VSW_COPY SWITCH SP_DAC sky130_fd_pr__pfet_01v8_lvt W=9.45 L=0.35 ad=2.74 as=2.74 pd=19.48 ps=19.48
XRSW2 NTG_DAC VSW_COPY SWITCH SP_DAC sky130_fd_pr__pfet_01v8_lvt W=9.45 L=0.35 ad=2.74 as=2.74 pd=19.48 ps=19.48
XRSW3 NTG_DAC VSW_COPY SWITCH SP_DAC sky130_fd_pr__pfet_01v8_lvt W=9.45 L=0.35 ad=2.74 as=2.74 pd=19.48 ps=19.48
XRSW4 NTG_DAC VSW_COPY SWITCH SP_DAC sky130_fd_pr__pfet_01v8_lvt W=9.45 L=0.35 ad=2.74 as=2.74 pd=19.48 ps=19.48

* keep-alive as in the DAC: XMKA, whose current the diode takes beside the switch's
VKEEP KEEP NTG_DAC 0
XRKA KEEP VBP_COPY VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* N mirror diode as in the DAC: the eight fingers of XMND, which take all of the
* switch's and keep-alive's current
VDIODE NTG_DAC DIODE 0
XRND1 DIODE NTG_DAC 0 0 sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRND2 DIODE NTG_DAC 0 0 sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRND3 DIODE NTG_DAC 0 0 sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRND4 DIODE NTG_DAC 0 0 sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRND5 DIODE NTG_DAC 0 0 sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRND6 DIODE NTG_DAC 0 0 sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRND7 DIODE NTG_DAC 0 0 sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRND8 DIODE NTG_DAC 0 0 sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

.control
save i(vptail) i(vntail) i(vtail) i(vswitch) i(vdiode) i(vkeep)
* 10 ms steps are 10 mV of input; points from 0.05 s on
tran 10m 1.75 0.05 10m
let ip = i(vptail)
let in = i(vntail)
let itail = i(vtail)
let isw = i(vswitch)
* the diode's share from the switch alone
let idiode = i(vdiode) - i(vkeep)
.endc
.include "overlap_replica.inc"
.include "overlap_measure.inc"
.end
