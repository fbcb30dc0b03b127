Follower input-pair overlap and tail-current handover
.include "../spice/gs_buffer.spice"
.include "../spice/gs_bias.spice"
.include "../spice/gs_atest.spice"

* SUPPLIES
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
IBIAS vbias ibias 5u
VTEST test 0 0

* FOLLOWER
VIN vin 0 0
RTREE vin inp 70k
CTREE inp 0 1p
XBIAS ibias vbn vbp vcn vcp vsw test vdd 0 gs_bias
XBUF inp out out vbn vbp vcn vcp vsw test vdd 0 gs_buffer
XATEST inp atest out test vdd 0 gs_atest
VATEST atest 0 0

* test load
CLOAD out 0 5p
RLOAD out 0 50k

.dc VIN 0 {vdd} 2m

* A pair conducts where it carries at least 10 % of its full tail current
* (P: at the bottom of the sweep, N: at the top).
.control
save v(out) v(inp) @m.xbuf.xmsw.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbuf.xmnt.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xbuf.xmpt1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbuf.xmpt2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xbuf.xmpt3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbuf.xmpt4.msky130_fd_pr__pfet_01v8_lvt[id]
run
let itail = abs(@m.xbuf.xmpt1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbuf.xmpt2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbuf.xmpt3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbuf.xmpt4.msky130_fd_pr__pfet_01v8_lvt[id])
let iswitch = abs(@m.xbuf.xmsw.msky130_fd_pr__pfet_01v8_lvt[id])
let ipair = itail - iswitch
let npair = abs(@m.xbuf.xmnt.msky130_fd_pr__nfet_01v8_lvt[id])
let pshare = ipair/ipair[0]
let nshare = npair/npair[length(npair)-1]
meas dc vn10 when nshare=0.1 rise=1
meas dc vp10 when pshare=0.1 fall=last
meas dc vn90 when nshare=0.9 rise=1
meas dc vp90 when pshare=0.9 fall=1
meas dc vmid when pshare=nshare
let overlap_mv = (vp10 - vn10)*1000
let width_mv = (vn90 - vp90)*1000
echo "handover edges (V):" $&vn10 $&vp10
echo "handover 10-90 % (V):" $&vp90 $&vn90 "width (mV):" $&width_mv
echo "handover centre (V):" $&vmid
echo "tail full (uA), P and N:" $&ipair[0] $&npair[length(npair)-1]
print overlap_mv
.endc
.end
