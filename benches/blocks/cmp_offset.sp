lodex comparator offset testbench
* held input common mode at the middle of the sfth hold range, keyed on the supply of each corner
.param hcm = {vdd < 1.75 ? 0.93 : (vdd > 1.85 ? 1.26 : 1.09)}
* trial differential input
.param vtrial = 0

vdda vdda 0 {vdd}

* reference current, V/R on a res_high_po, on its own supply
* the loop amplifier is clamped to the rails, because an unbounded gain can settle on a false solution
vref vref 0 {vdd}
vbandgap bandgap 0 0.5
bloop refgate 0 v=min(max(200*(v(bandgap)-v(refsense)), 0), vdd)
xrefn refdrain refgate refsense 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefr refsense 0 0 sky130_fd_pr__res_high_po W=0.69 L=52
xrefp1 refdrain refdrain vref vref sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=43 ps=64.5
xrefp2 iref refdrain vref vref sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=43 ps=64.5

* clock with 100 ps edges through inverters on their own supply, first rising at 1 ns
vaux vaux 0 {vdd}
vck ck0 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
xck1p ck1 ck0 vaux vaux sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck1n ck1 ck0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck2p clk ck1 vaux vaux sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck2n clk ck1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpd pdsource 0 0
rpd pdsource pd 1k

xbias clk pd iref ckg ckgb vbp_tha vbn_lad vbn_fold vbn_sfth vbn_pre vdda 0 lodex_bias

* clock line loads of the rest of the converter
cckg ckg 0 0.55p
cckgb ckgb 0 0.3p

* held inputs through the follower's output resistance onto the hold capacitors
vip sp 0 {hcm + vtrial / 2}
vin sn 0 {hcm - vtrial / 2}
rsp sp ip 1k
rsn sn in 1k
xchp ip 0 sky130_fd_pr__cap_mim_m3_1 W=5.1 L=5.1
xchn in 0 sky130_fd_pr__cap_mim_m3_1 W=5.1 L=5.1

xdut ip in ckg vbn_pre q qb vdda 0 lodex_cmp

* encoder input stand-in
xlqn z1 q 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlqp z1 q vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbn z2 qb 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlbp z2 qb vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq q 0 5f
cqb qb 0 5f

* The set-reset latch holds its state through the reset phase and would start metastable from the
* operating point, so Q is set low there. The StrongARM itself starts in reset with the clock low.
.ic v(q)=0

* The flip point moved by up to 2 mV with the time step at the project's reltol of 1e-3,
* so this testbench tightens it.
.option reltol=1e-4

.control
set num_threads=1
save q qb vdda

* bisection on the trial input, one decision at the first clock edge a step, 128 mV down to 62.5 uV
* Each step reads Q 3 ns after the edge, once the latch has reset and the set-reset latch holds.
set low = -64e-3
set high = 64e-3
repeat 11
  let next = (($low) + ($high)) / 2
  set trial = "$&next"
  alterparam vtrial = $trial
  reset
  tran 100p 4.4n
  let supply = v(vdda)[0]
  let last = length(v(q)) - 1
  let q_start = v(q)[0]
  let qb_start = v(qb)[0]
  let q_end = v(q)[last]
  let qb_end = v(qb)[last]

  * the latch must hold a resolved low before the edge and a resolved decision after it
  if q_start gt 0.1 * supply or qb_start lt 0.9 * supply
    echo "cmp_offset: latch not resolved before the clock edge, Q = $&q_start V, QB = $&qb_start V"
    quit 1
  end
  let high_decision = q_end gt 0.9 * supply and qb_end lt 0.1 * supply
  let low_decision = q_end lt 0.1 * supply and qb_end gt 0.9 * supply
  if high_decision
    set high = $trial
  else
    if low_decision
      set low = $trial
    else
      echo "cmp_offset: no decision at $trial V, Q = $&q_end V, QB = $&qb_end V"
      quit 1
    end
  end
end

* an interval that still touches the start range means that the decision never flipped
let flip = (($low) + ($high)) / 2
if abs(flip) gt 63.9e-3
  echo "cmp_offset: decision does not flip within 64 mV"
  quit 1
end
let cmp_offset_mv = flip * 1e3
print cmp_offset_mv
.endc
.end
