lodex_folder block testbench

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

* bias block powered up, clock stopped low, so the front end tracks
vclk clksource 0 0
rclk clksource clk 1k
vpd pdsource 0 0
rpd pdsource pd 1k
xbias clk pd iref ckg ckgb ckd vbp_tha vbn_lad vbn_fold vbn_sfth vbn_pre vdda 0 lodex_bias

* differential input vin at 0.40 V common mode through 50 ohm a side, ramped at 0.1 V/us
vin vin 0 dc -0.46 ac 1 pwl(0 -0.46 0.2u -0.46 9.2u 0.44)
vcm cm 0 0.4
esrcp srcp cm vin 0 0.5
esrcn srcn cm vin 0 -0.5
rsp srcp inp 50
rsn srcn inn 50

* front end as built
xtha inp inn ckg ckd pd vbp_tha op on vdda 0 lodex_tha
xlad op on vbn_lad p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19
+ p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 p32 p33 p34 p35 p36 p37 p38 p39
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19
+ n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 0 lodex_ladder

* folder array under test
xfold p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19
+ p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 p32 p33 p34 p35 p36 p37 p38 p39
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19
+ n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39
+ vbn_fold fp0 fn0 fp1 fn1 fp2 fn2 fp3 fn3 fp4 fn4 fp5 fn5 fp6 fn6 fp7 fn7
+ fp8 fn8 fp9 fn9 fp10 fn10 fp11 fn11 fp12 fn12 fp13 fn13 fp14 fn14 fp15 fn15 vdda 0 lodex_folder

* loads: one sfth per folding signal, each driving a preamp
* the sfth clock pins are tied to VDDA, which holds them in track while CKG and CKD stay low for the front end
* each comparator is held in reset with its clock low, which leaves its preamp loading the sfth as in operation
xs0 fp0 fn0 vdda vbn_sfth hp0 hn0 vdda 0 lodex_sfth
xs1 fp1 fn1 vdda vbn_sfth hp1 hn1 vdda 0 lodex_sfth
xs2 fp2 fn2 vdda vbn_sfth hp2 hn2 vdda 0 lodex_sfth
xs3 fp3 fn3 vdda vbn_sfth hp3 hn3 vdda 0 lodex_sfth
xs4 fp4 fn4 vdda vbn_sfth hp4 hn4 vdda 0 lodex_sfth
xs5 fp5 fn5 vdda vbn_sfth hp5 hn5 vdda 0 lodex_sfth
xs6 fp6 fn6 vdda vbn_sfth hp6 hn6 vdda 0 lodex_sfth
xs7 fp7 fn7 vdda vbn_sfth hp7 hn7 vdda 0 lodex_sfth
xs8 fp8 fn8 vdda vbn_sfth hp8 hn8 vdda 0 lodex_sfth
xs9 fp9 fn9 vdda vbn_sfth hp9 hn9 vdda 0 lodex_sfth
xs10 fp10 fn10 vdda vbn_sfth hp10 hn10 vdda 0 lodex_sfth
xs11 fp11 fn11 vdda vbn_sfth hp11 hn11 vdda 0 lodex_sfth
xs12 fp12 fn12 vdda vbn_sfth hp12 hn12 vdda 0 lodex_sfth
xs13 fp13 fn13 vdda vbn_sfth hp13 hn13 vdda 0 lodex_sfth
xs14 fp14 fn14 vdda vbn_sfth hp14 hn14 vdda 0 lodex_sfth
xs15 fp15 fn15 vdda vbn_sfth hp15 hn15 vdda 0 lodex_sfth
xc0 hp0 hn0 0 vbn_pre q0 qb0 vdda 0 lodex_cmp
xc1 hp1 hn1 0 vbn_pre q1 qb1 vdda 0 lodex_cmp
xc2 hp2 hn2 0 vbn_pre q2 qb2 vdda 0 lodex_cmp
xc3 hp3 hn3 0 vbn_pre q3 qb3 vdda 0 lodex_cmp
xc4 hp4 hn4 0 vbn_pre q4 qb4 vdda 0 lodex_cmp
xc5 hp5 hn5 0 vbn_pre q5 qb5 vdda 0 lodex_cmp
xc6 hp6 hn6 0 vbn_pre q6 qb6 vdda 0 lodex_cmp
xc7 hp7 hn7 0 vbn_pre q7 qb7 vdda 0 lodex_cmp
xc8 hp8 hn8 0 vbn_pre q8 qb8 vdda 0 lodex_cmp
xc9 hp9 hn9 0 vbn_pre q9 qb9 vdda 0 lodex_cmp
xc10 hp10 hn10 0 vbn_pre q10 qb10 vdda 0 lodex_cmp
xc11 hp11 hn11 0 vbn_pre q11 qb11 vdda 0 lodex_cmp
xc12 hp12 hn12 0 vbn_pre q12 qb12 vdda 0 lodex_cmp
xc13 hp13 hn13 0 vbn_pre q13 qb13 vdda 0 lodex_cmp
xc14 hp14 hn14 0 vbn_pre q14 qb14 vdda 0 lodex_cmp
xc15 hp15 hn15 0 vbn_pre q15 qb15 vdda 0 lodex_cmp

.control

* folding signals, tail drops and the Vdsat of a folder tail unit in the bias block, which runs the
* same device at the same current
save srcp srcn p20 n19 @m.xbias.xdf1.msky130_fd_pr__nfet_01v8[vdsat]
let m = 0
while m < 16
  save fp$&m fn$&m
  let m = m + 1
end
let k = 0
while k < 40
  save xfold.tail$&k xfold.deg$&k
  let k = k + 1
end

* a slow ramp replaces a dc sweep, which stalls on the 16 sfth
tran 5n 9.2u
set columns = "srcp srcn"
let m = 0
while m < 16
  set columns = "$columns fp$&m fn$&m"
  let m = m + 1
end
let k = 0
while k < 40
  let vds$&k = v(xfold.tail$&k) - v(xfold.deg$&k)
  set columns = "$columns vds$&k"
  let k = k + 1
end
let vdsat = @m.xbias.xdf1.msky130_fd_pr__nfet_01v8[vdsat]
set wr_singlescale
set wr_vecnames
wrdata folder.txt $columns vdsat

* time constant at the crossing of pair 20 (F08) and its interpolated neighbour F09
alter vin dc = 0.0125
ac dec 40 1e6 1e11
let h8 = mag((v(fp8) - v(fn8)) / (v(p20) - v(n19)))
let n8 = h8 / h8[0]
meas ac f8 when n8 = 0.7071 fall=1
let h9 = mag((v(fp9) - v(fn9)) / (v(p20) - v(n19)))
let n9 = h9 / h9[0]
meas ac f9 when n9 = 0.7071 fall=1
let tau_fold_ns = 1e9 / (2 * pi * f8)
let tau_interp_ns = 1e9 / (2 * pi * f9)
let fold_gain = h8[0]
print tau_fold_ns tau_interp_ns fold_gain
.endc
.end
