lodex comparator mismatch testbench, sixteen copies read on one staircase

* staircase of the trial differential input at the sfth inputs, one level a decision
* The offsets at the sfth input spread by about 3.2 mV sigma. The 24 steps of 0.6 mV span +-7.2 mV (2.2 sigma), and
* three steps of 1.9 mV on each side reach +-12.9 mV (4 sigma). The steps add 0.19 mV rms to that sigma.
.param trial_fine = 0.6m
.param trial_coarse = 1.9m
.param fine_steps = 12
.param coarse_steps = 3
.param half_levels = {fine_steps + coarse_steps}
.param coarse_extra = {trial_coarse - trial_fine}
* Each step starts 1.5 ns after a CKG rising edge. The first decisions after the operating point came out at
* random in some samples, so the first level is held for three edges and the record starts at 10 ns.
.param step_at = 12.9n
.param step_period = 5n
.param step_ramp = 100p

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

* clock line loads of the rest of the converter, less the sixteen comparators here (about 10 fF each)
cckg ckg 0 0.4p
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

* trial input about the folder output level
* The network sets the common mode of the sfth inputs and the staircase alone sets their difference, so the
* sixteen sfth on the one network cannot move one another's input through its differential impedance.
bcount count 0 v = min(max(floor((time - {step_at}) / {step_period}) + min(((time - {step_at}) / {step_period}
+ - floor((time - {step_at}) / {step_period})) * {step_period} / {step_ramp}, 1), 0), {2 * half_levels})
+ - {half_levels}
bstair stair 0 v = {trial_fine} * v(count) + {coarse_extra}
+ * (max(v(count) - {fine_steps}, 0) - max(-v(count) - {fine_steps}, 0))
btp sp 0 v = (v(fp) + v(fn) + v(stair)) / 2
btn sn 0 v = (v(fp) + v(fn) - v(stair)) / 2

* sixteen sfth and comparators, each sfth with its clock pin tied so that it tracks
xsfth00 sp sn vdda vbn_sfth hp00 hn00 vdda 0 lodex_sfth
xcmp00 hp00 hn00 ckg vbn_pre q00 qb00 vdda 0 lodex_cmp
xlqn00 zq00 q00 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlqp00 zq00 q00 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbn00 zb00 qb00 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlbp00 zb00 qb00 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq00 q00 0 5f
cqb00 qb00 0 5f

xsfth01 sp sn vdda vbn_sfth hp01 hn01 vdda 0 lodex_sfth
xcmp01 hp01 hn01 ckg vbn_pre q01 qb01 vdda 0 lodex_cmp
xlqn01 zq01 q01 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlqp01 zq01 q01 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbn01 zb01 qb01 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlbp01 zb01 qb01 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq01 q01 0 5f
cqb01 qb01 0 5f

xsfth02 sp sn vdda vbn_sfth hp02 hn02 vdda 0 lodex_sfth
xcmp02 hp02 hn02 ckg vbn_pre q02 qb02 vdda 0 lodex_cmp
xlqn02 zq02 q02 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlqp02 zq02 q02 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbn02 zb02 qb02 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlbp02 zb02 qb02 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq02 q02 0 5f
cqb02 qb02 0 5f

xsfth03 sp sn vdda vbn_sfth hp03 hn03 vdda 0 lodex_sfth
xcmp03 hp03 hn03 ckg vbn_pre q03 qb03 vdda 0 lodex_cmp
xlqn03 zq03 q03 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlqp03 zq03 q03 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbn03 zb03 qb03 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlbp03 zb03 qb03 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq03 q03 0 5f
cqb03 qb03 0 5f

xsfth04 sp sn vdda vbn_sfth hp04 hn04 vdda 0 lodex_sfth
xcmp04 hp04 hn04 ckg vbn_pre q04 qb04 vdda 0 lodex_cmp
xlqn04 zq04 q04 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlqp04 zq04 q04 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbn04 zb04 qb04 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlbp04 zb04 qb04 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq04 q04 0 5f
cqb04 qb04 0 5f

xsfth05 sp sn vdda vbn_sfth hp05 hn05 vdda 0 lodex_sfth
xcmp05 hp05 hn05 ckg vbn_pre q05 qb05 vdda 0 lodex_cmp
xlqn05 zq05 q05 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlqp05 zq05 q05 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbn05 zb05 qb05 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlbp05 zb05 qb05 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq05 q05 0 5f
cqb05 qb05 0 5f

xsfth06 sp sn vdda vbn_sfth hp06 hn06 vdda 0 lodex_sfth
xcmp06 hp06 hn06 ckg vbn_pre q06 qb06 vdda 0 lodex_cmp
xlqn06 zq06 q06 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlqp06 zq06 q06 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbn06 zb06 qb06 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlbp06 zb06 qb06 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq06 q06 0 5f
cqb06 qb06 0 5f

xsfth07 sp sn vdda vbn_sfth hp07 hn07 vdda 0 lodex_sfth
xcmp07 hp07 hn07 ckg vbn_pre q07 qb07 vdda 0 lodex_cmp
xlqn07 zq07 q07 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlqp07 zq07 q07 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbn07 zb07 qb07 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlbp07 zb07 qb07 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq07 q07 0 5f
cqb07 qb07 0 5f

xsfth08 sp sn vdda vbn_sfth hp08 hn08 vdda 0 lodex_sfth
xcmp08 hp08 hn08 ckg vbn_pre q08 qb08 vdda 0 lodex_cmp
xlqn08 zq08 q08 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlqp08 zq08 q08 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbn08 zb08 qb08 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlbp08 zb08 qb08 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq08 q08 0 5f
cqb08 qb08 0 5f

xsfth09 sp sn vdda vbn_sfth hp09 hn09 vdda 0 lodex_sfth
xcmp09 hp09 hn09 ckg vbn_pre q09 qb09 vdda 0 lodex_cmp
xlqn09 zq09 q09 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlqp09 zq09 q09 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbn09 zb09 qb09 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlbp09 zb09 qb09 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq09 q09 0 5f
cqb09 qb09 0 5f

xsfth10 sp sn vdda vbn_sfth hp10 hn10 vdda 0 lodex_sfth
xcmp10 hp10 hn10 ckg vbn_pre q10 qb10 vdda 0 lodex_cmp
xlqn10 zq10 q10 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlqp10 zq10 q10 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbn10 zb10 qb10 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlbp10 zb10 qb10 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq10 q10 0 5f
cqb10 qb10 0 5f

xsfth11 sp sn vdda vbn_sfth hp11 hn11 vdda 0 lodex_sfth
xcmp11 hp11 hn11 ckg vbn_pre q11 qb11 vdda 0 lodex_cmp
xlqn11 zq11 q11 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlqp11 zq11 q11 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbn11 zb11 qb11 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlbp11 zb11 qb11 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq11 q11 0 5f
cqb11 qb11 0 5f

xsfth12 sp sn vdda vbn_sfth hp12 hn12 vdda 0 lodex_sfth
xcmp12 hp12 hn12 ckg vbn_pre q12 qb12 vdda 0 lodex_cmp
xlqn12 zq12 q12 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlqp12 zq12 q12 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbn12 zb12 qb12 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlbp12 zb12 qb12 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq12 q12 0 5f
cqb12 qb12 0 5f

xsfth13 sp sn vdda vbn_sfth hp13 hn13 vdda 0 lodex_sfth
xcmp13 hp13 hn13 ckg vbn_pre q13 qb13 vdda 0 lodex_cmp
xlqn13 zq13 q13 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlqp13 zq13 q13 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbn13 zb13 qb13 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlbp13 zb13 qb13 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq13 q13 0 5f
cqb13 qb13 0 5f

xsfth14 sp sn vdda vbn_sfth hp14 hn14 vdda 0 lodex_sfth
xcmp14 hp14 hn14 ckg vbn_pre q14 qb14 vdda 0 lodex_cmp
xlqn14 zq14 q14 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlqp14 zq14 q14 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbn14 zb14 qb14 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlbp14 zb14 qb14 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq14 q14 0 5f
cqb14 qb14 0 5f

xsfth15 sp sn vdda vbn_sfth hp15 hn15 vdda 0 lodex_sfth
xcmp15 hp15 hn15 ckg vbn_pre q15 qb15 vdda 0 lodex_cmp
xlqn15 zq15 q15 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlqp15 zq15 q15 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbn15 zb15 qb15 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlbp15 zb15 qb15 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq15 q15 0 5f
cqb15 qb15 0 5f

* Each set-reset latch would start metastable from the operating point, so its Q is set low there.
.ic v(q00)=0 v(q01)=0 v(q02)=0 v(q03)=0 v(q04)=0 v(q05)=0 v(q06)=0 v(q07)=0 v(q08)=0 v(q09)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0

* Unlike cmp_offset, the deck keeps the project's reltol. In a mismatch sample the staircase read the same offsets
* as with reltol = 1e-4 and a 100 ps step, but for one copy that moved by one step. Device bypass is left off,
* because with it one ff_hot sample in six stopped on a preamp body node at the first clock edge.

.control
save ckg sp sn vdda q00 q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15
tran 1n 165n 10n
let trial = v(sp) - v(sn)
let cmp_trial_low_mv = vecmin(trial) * 1e3
let cmp_trial_high_mv = vecmax(trial) * 1e3
print cmp_trial_low_mv cmp_trial_high_mv
set wr_singlescale
set wr_vecnames
wrdata cmp_mismatch.txt v(ckg) trial v(vdda) v(q00) v(q01) v(q02) v(q03) v(q04) v(q05) v(q06) v(q07) v(q08) v(q09) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
