lodex comparator offset testbench

* trial differential input at the sfth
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

xbias clk pd iref ckg ckgb ckd vbp_tha vbn_lad vbn_fold vbn_sfth vbn_pre vdda 0 lodex_bias

* clock line loads of the rest of the converter
cckg ckg 0 0.55p
cckgb ckgb 0 0.3p

* folder output level at a crossing: each load carries the two tails that are steered to it and half
* the tail of the crossing pair, whose gates are joined
xrlp vdda fp 0 sky130_fd_pr__res_high_po W=2.85 L=12.7
xrln vdda fn 0 sky130_fd_pr__res_high_po W=2.85 L=12.7
xma fn vdda tail 0 sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
xmb fp vdda tail 0 sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
xmt tail vbn_fold deg 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xrt deg 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
xmtp1 fp vbn_fold degp1 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xrtp1 degp1 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
xmtp2 fp vbn_fold degp2 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xrtp2 degp2 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
xmtn1 fn vbn_fold degn1 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xrtn1 degn1 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
xmtn2 fn vbn_fold degn2 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xrtn2 degn2 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1

* trial input in series with the folder outputs
vtp sp fp {vtrial / 2}
vtn sn fn {-vtrial / 2}

* one sfth as built, clock pin tied so that it tracks, as the comparator's input
xsfth sp sn vdda vbn_sfth hp hn vdda 0 lodex_sfth

xdut hp hn ckg vbn_pre q qb vdda 0 lodex_cmp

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
save q qb vdda hp hn

* bisection on the trial input, one decision at the first clock edge a step, 128 mV down to 62.5 uV
* Each step reads Q 3 ns after the edge, once the latch has reset and the set-reset latch holds.
* The offset is the comparator's own input difference at the flip, read from the operating point
* of the two trials that bound it, so the sfth and the load resistors add nothing to it.
set low = -64e-3
set high = 64e-3
set found_low = 0
set found_high = 0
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
  let input = v(hp)[0] - v(hn)[0]

  * the latch must hold a resolved low before the edge and a resolved decision after it
  if q_start gt 0.1 * supply or qb_start lt 0.9 * supply
    echo "cmp_offset: latch not resolved before the clock edge, Q = $&q_start V, QB = $&qb_start V"
    quit 1
  end
  let high_decision = q_end gt 0.9 * supply and qb_end lt 0.1 * supply
  let low_decision = q_end lt 0.1 * supply and qb_end gt 0.9 * supply
  if high_decision
    set high = $trial
    set input_high = "$&input"
    set found_high = 1
  else
    if low_decision
      set low = $trial
      set input_low = "$&input"
      set found_low = 1
    else
      echo "cmp_offset: no decision at $trial V, Q = $&q_end V, QB = $&qb_end V"
      quit 1
    end
  end
end

* an interval that still touches the start range means that the decision never flipped
let flip = (($low) + ($high)) / 2
if abs(flip) gt 63.9e-3 or $found_low eq 0 or $found_high eq 0
  echo "cmp_offset: decision does not flip within 64 mV"
  quit 1
end
let cmp_offset_mv = (($input_low) + ($input_high)) / 2 * 1e3
let cmp_trial_mv = flip * 1e3
let cmp_in_cm_v = (v(hp)[0] + v(hn)[0]) / 2
print cmp_offset_mv cmp_trial_mv cmp_in_cm_v
.endc
.end
