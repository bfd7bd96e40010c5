lodex_cmp block testbench
.include ../clock.spice
* lowest hold level of sfth_block at tt; at another corner pass its value there (--at hcm=...)
.param hcm = 1.022
.param vd = 0

* the held input flips at each falling clock edge, while the latch is in reset
.param tflip={tclk+duty*tper}
.csparam tper={tper} tclk={tclk}

vdda vdda 0 {vdd}

* preamp bias, one contract unit
ipre vdda vbn_pre 100u
xmpre vbn_pre vbn_pre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96

* held inputs at the lowest hold level met in the sfth bench, through the follower resistance onto the hold capacitor
vip sp 0 dc {hcm + vd / 2} ac 0.5 pwl(0 {hcm + 0.5m} {tflip} {hcm + 0.5m} {tflip+tedge} {hcm - 0.5m} {tflip+tper} {hcm - 0.5m} {tflip+tper+tedge} {hcm + 0.5m} {tflip+2*tper} {hcm + 0.5m} {tflip+2*tper+tedge} {hcm - 0.5m} {tflip+3*tper} {hcm - 0.5m} {tflip+3*tper+tedge} {hcm + 0.5m})
vin sn 0 dc {hcm - vd / 2} ac -0.5 pwl(0 {hcm - 0.5m} {tflip} {hcm - 0.5m} {tflip+tedge} {hcm + 0.5m} {tflip+tper} {hcm + 0.5m} {tflip+tper+tedge} {hcm - 0.5m} {tflip+2*tper} {hcm - 0.5m} {tflip+2*tper+tedge} {hcm + 0.5m} {tflip+3*tper} {hcm + 0.5m} {tflip+3*tper+tedge} {hcm - 0.5m})
rsp sp ip 1k
rsn sn in 1k
xchp ip 0 sky130_fd_pr__cap_mim_m3_1 W=5.1 L=5.1
xchn in 0 sky130_fd_pr__cap_mim_m3_1 W=5.1 L=5.1

vck ck 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {duty*tper-tedge} {tper})

xdut ip in ck vbn_pre q qb vdda 0 lodex_cmp

* encoder input stand-in
xlqn z1 q 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlqp z1 q vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbn z2 qb 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlbp z2 qb vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq q 0 5f
cqb qb 0 5f

.control
* preamp levels and tail headroom, inputs balanced and 0.25 V apart
op
let pre_tail_v = v(xdut.tail)
let pre_out_bal_v = v(xdut.an)
print pre_tail_v pre_out_bal_v
alterparam vd = 0.25
reset
op
let pre_out_min_v = min(v(xdut.an), v(xdut.ap))
let pre_tail_far_v = v(xdut.tail)
print pre_out_min_v pre_tail_far_v
alterparam vd = 0
reset

* preamp time constant
ac dec 40 1e6 1e11
let gain = mag(v(xdut.ap) - v(xdut.an))
let gain0 = gain[0]
let norm = gain / gain0
meas ac f3db when norm = 0.7071 fall=1
let pre_tau_ns = 1e9 / (2 * pi * f3db)
let pre_gain = gain0
print pre_tau_ns pre_gain

* decision time, 1 mV at the preamp input alternating in sign
let tstop = tclk + 4.2 * tper
tran 2p $&tstop
let half = v(vdda)[0] / 2
let split = abs(v(xdut.s) - v(xdut.r))
let before1 = tclk + 0.9 * tper
let before2 = before1 + tper
let before3 = before2 + tper
meas tran tck1 when v(ck)=$&half rise=1 td=$&before1
meas tran tck2 when v(ck)=$&half rise=1 td=$&before2
meas tran tck3 when v(ck)=$&half rise=1 td=$&before3
meas tran ts1 when split=$&half rise=1 td=$&before1
meas tran ts2 when split=$&half rise=1 td=$&before2
meas tran ts3 when split=$&half rise=1 td=$&before3
meas tran tq1 when v(q)=$&half fall=1 td=$&before1
meas tran tq2 when v(q)=$&half rise=1 td=$&before2
meas tran tq3 when v(q)=$&half fall=1 td=$&before3
let decide_ns = max(max(ts1 - tck1, ts2 - tck2), ts3 - tck3) * 1e9
let q_delay_ns = max(max(tq1 - tck1, tq2 - tck2), tq3 - tck3) * 1e9
let reset_time = tclk + 0.8 * tper
meas tran s_reset find v(xdut.s) at=$&reset_time
meas tran r_reset find v(xdut.r) at=$&reset_time
let reset_low_v = min(s_reset, r_reset)
print decide_ns q_delay_ns reset_low_v
.endc
.end
