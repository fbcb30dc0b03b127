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
VIN INP 0 0.8
VSWOFF SWOFF 0 {vdd}
VSWON SWON 0 0

XBIAS IBIAS VBN VBP VCN VCP VSW TEST VDD 0 gs_bias
XBUFP INP OUTP OUTP VBN VBP VCN VCP SWOFF TEST VDD 0 gs_buffer
XBUFN INP OUTN OUTN VBN VBP VCN VCP SWON TEST VDD 0 gs_buffer
XBUF INP OUT OUT VBN VBP VCN VCP VSW TEST VDD 0 gs_buffer
CLOADP OUTP 0 5p
RLOADP OUTP 0 50k
CLOADN OUTN 0 5p
RLOADN OUTN 0 50k
CLOAD OUT 0 5p
RLOAD OUT 0 50k

.control
save @m.xbufp.xmpt1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbufp.xmpt2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xbufp.xmpt3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbufp.xmpt4.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xbufn.xmnt.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xbuf.xmpt1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbuf.xmpt2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xbuf.xmpt3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbuf.xmpt4.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xbuf.xmsw1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbuf.xmsw2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xbuf.xmsw3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbuf.xmsw4.msky130_fd_pr__pfet_01v8_lvt[id]
dc VIN 0.05 1.75 5m
let ip = @m.xbufp.xmpt1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbufp.xmpt2.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xbufp.xmpt3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbufp.xmpt4.msky130_fd_pr__pfet_01v8_lvt[id]
let in = @m.xbufn.xmnt.msky130_fd_pr__nfet_01v8_lvt[id]
let itail = @m.xbuf.xmpt1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbuf.xmpt2.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xbuf.xmpt3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbuf.xmpt4.msky130_fd_pr__pfet_01v8_lvt[id]
let isw = @m.xbuf.xmsw1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbuf.xmsw2.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xbuf.xmsw3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbuf.xmsw4.msky130_fd_pr__pfet_01v8_lvt[id]
let share = isw / itail
* full tail: the P tail's current at the bottom of the sweep, where it is saturated
let pfrac = ip / ip[0]
let nfrac = in / ip[0]
meas dc p_hi when pfrac=0.9 fall=LAST
meas dc n_lo when nfrac=0.9 rise=1
meas dc h_lo when share=0.1 rise=1
meas dc h_hi when share=0.9 rise=1
let overlap_mv = (p_hi - n_lo) * 1000
let p_hi_v = p_hi
let n_lo_v = n_lo
let window_lo_v = h_lo
let window_hi_v = h_hi
let window_inside = (n_lo le h_lo) * (h_hi le p_hi)
print overlap_mv window_inside p_hi_v n_lo_v window_lo_v window_hi_v
.endc
.end
