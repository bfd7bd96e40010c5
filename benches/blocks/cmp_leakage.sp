lodex_cmp power-down current by device group
* inputs near the level of the held sfth outputs 200 ns into power-down at ff_hot; the current hardly
* depends on it, because the preamp and latch tails are off
.param hold = 1.23

vdda vdda 0 {vdd}
vmeter vdda vddcmp 0

* power-down levels: clock low, preamp bias at ground
vck ck 0 0
vpre vbn_pre 0 0
vip ip 0 {hold}
vin in 0 {hold}

xdut ip in ck vbn_pre q qb vddcmp 0 lodex_cmp
cq q 0 5f
cqb qb 0 5f

* the set-reset latch keeps its last decision through power-down, so it starts resolved
.ic v(q)=0 v(qb)={vdd}

.control
save i(vmeter) v(q) v(qb)
+ @m.xdut.xmb1p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmb2p.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xdut.xmpt.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmqa.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmqb.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmra.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmrb.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmrc.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmrd.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmua1p.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xmua2p.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmub1p.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xmub2p.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmsp1.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xmsp2.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xdut.xmrp1.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xmrp2.msky130_fd_pr__pfet_01v8_hvt[id]
tran 1n 2u
let last = length(time) - 1

* current from VDDA of each stage, read at its pull-ups; the preamp loads carry its tail current
let cmp_na = i(vmeter)[last] * 1e9
let clock_na = (@m.xdut.xmb1p.msky130_fd_pr__pfet_01v8[id][last] + @m.xdut.xmb2p.msky130_fd_pr__pfet_01v8_hvt[id][last]) * 1e9
let preamp_na = @m.xdut.xmpt.msky130_fd_pr__nfet_01v8[id][last] * 1e9
let strongarm_na = (@m.xdut.xmqa.msky130_fd_pr__pfet_01v8[id][last] + @m.xdut.xmqb.msky130_fd_pr__pfet_01v8[id][last] + @m.xdut.xmra.msky130_fd_pr__pfet_01v8[id][last] + @m.xdut.xmrb.msky130_fd_pr__pfet_01v8[id][last] + @m.xdut.xmrc.msky130_fd_pr__pfet_01v8[id][last] + @m.xdut.xmrd.msky130_fd_pr__pfet_01v8[id][last]) * 1e9
let buffers_na = (@m.xdut.xmua1p.msky130_fd_pr__pfet_01v8_hvt[id][last] + @m.xdut.xmua2p.msky130_fd_pr__pfet_01v8[id][last] + @m.xdut.xmub1p.msky130_fd_pr__pfet_01v8_hvt[id][last] + @m.xdut.xmub2p.msky130_fd_pr__pfet_01v8[id][last]) * 1e9
let latch_na = (@m.xdut.xmsp1.msky130_fd_pr__pfet_01v8_hvt[id][last] + @m.xdut.xmsp2.msky130_fd_pr__pfet_01v8_hvt[id][last] + @m.xdut.xmrp1.msky130_fd_pr__pfet_01v8_hvt[id][last] + @m.xdut.xmrp2.msky130_fd_pr__pfet_01v8_hvt[id][last]) * 1e9
let ckl_pullup_na = @m.xdut.xmb2p.msky130_fd_pr__pfet_01v8_hvt[id][last] * 1e9

* the rest, which no drain current above reads
let other_na = cmp_na - clock_na - preamp_na - strongarm_na - buffers_na - latch_na

* a latch that lost its state would add a crowbar current
let q_v = v(q)[last]
let qb_v = v(qb)[last]
print cmp_na clock_na ckl_pullup_na preamp_na strongarm_na buffers_na latch_na other_na q_v qb_v
.endc
.end
