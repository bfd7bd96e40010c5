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
xbias clk pd iref ckg ckgb vbp_tha vbn_lad vbn_fold vbn_sfth vbn_pre vdda 0 lodex_bias

* differential input vin at 0.40 V common mode through 50 ohm a side, ramped at 0.1 V/us
vin vin 0 dc -0.46 ac 1 pwl(0 -0.46 0.2u -0.46 9.2u 0.44)
vcm cm 0 0.4
esrcp srcp cm vin 0 0.5
esrcn srcn cm vin 0 -0.5
rsp srcp inp 50
rsn srcn inn 50

* front end as built
xtha inp inn ckg ckgb vbp_tha op on vdda 0 lodex_tha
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
* the sfth clock pins are tied to the rails, which holds them in track while CKG stays low for the front end
* a copy of the comparator preamp stands in for each comparator, because the sfth sees nothing past the preamp
xs0 fp0 fn0 vdda 0 vbn_sfth hp0 hn0 vdda 0 lodex_sfth
xs1 fp1 fn1 vdda 0 vbn_sfth hp1 hn1 vdda 0 lodex_sfth
xs2 fp2 fn2 vdda 0 vbn_sfth hp2 hn2 vdda 0 lodex_sfth
xs3 fp3 fn3 vdda 0 vbn_sfth hp3 hn3 vdda 0 lodex_sfth
xs4 fp4 fn4 vdda 0 vbn_sfth hp4 hn4 vdda 0 lodex_sfth
xs5 fp5 fn5 vdda 0 vbn_sfth hp5 hn5 vdda 0 lodex_sfth
xs6 fp6 fn6 vdda 0 vbn_sfth hp6 hn6 vdda 0 lodex_sfth
xs7 fp7 fn7 vdda 0 vbn_sfth hp7 hn7 vdda 0 lodex_sfth
xs8 fp8 fn8 vdda 0 vbn_sfth hp8 hn8 vdda 0 lodex_sfth
xs9 fp9 fn9 vdda 0 vbn_sfth hp9 hn9 vdda 0 lodex_sfth
xs10 fp10 fn10 vdda 0 vbn_sfth hp10 hn10 vdda 0 lodex_sfth
xs11 fp11 fn11 vdda 0 vbn_sfth hp11 hn11 vdda 0 lodex_sfth
xs12 fp12 fn12 vdda 0 vbn_sfth hp12 hn12 vdda 0 lodex_sfth
xs13 fp13 fn13 vdda 0 vbn_sfth hp13 hn13 vdda 0 lodex_sfth
xs14 fp14 fn14 vdda 0 vbn_sfth hp14 hn14 vdda 0 lodex_sfth
xs15 fp15 fn15 vdda 0 vbn_sfth hp15 hn15 vdda 0 lodex_sfth
xpa0 an0 hp0 pt0 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpb0 ap0 hn0 pt0 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpt0 pt0 vbn_pre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
xra0 vdda an0 0 sky130_fd_pr__res_high_po W=1.41 L=28
xrb0 vdda ap0 0 sky130_fd_pr__res_high_po W=1.41 L=28
cpa0 an0 0 20f
cpb0 ap0 0 20f
xpa1 an1 hp1 pt1 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpb1 ap1 hn1 pt1 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpt1 pt1 vbn_pre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
xra1 vdda an1 0 sky130_fd_pr__res_high_po W=1.41 L=28
xrb1 vdda ap1 0 sky130_fd_pr__res_high_po W=1.41 L=28
cpa1 an1 0 20f
cpb1 ap1 0 20f
xpa2 an2 hp2 pt2 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpb2 ap2 hn2 pt2 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpt2 pt2 vbn_pre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
xra2 vdda an2 0 sky130_fd_pr__res_high_po W=1.41 L=28
xrb2 vdda ap2 0 sky130_fd_pr__res_high_po W=1.41 L=28
cpa2 an2 0 20f
cpb2 ap2 0 20f
xpa3 an3 hp3 pt3 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpb3 ap3 hn3 pt3 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpt3 pt3 vbn_pre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
xra3 vdda an3 0 sky130_fd_pr__res_high_po W=1.41 L=28
xrb3 vdda ap3 0 sky130_fd_pr__res_high_po W=1.41 L=28
cpa3 an3 0 20f
cpb3 ap3 0 20f
xpa4 an4 hp4 pt4 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpb4 ap4 hn4 pt4 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpt4 pt4 vbn_pre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
xra4 vdda an4 0 sky130_fd_pr__res_high_po W=1.41 L=28
xrb4 vdda ap4 0 sky130_fd_pr__res_high_po W=1.41 L=28
cpa4 an4 0 20f
cpb4 ap4 0 20f
xpa5 an5 hp5 pt5 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpb5 ap5 hn5 pt5 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpt5 pt5 vbn_pre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
xra5 vdda an5 0 sky130_fd_pr__res_high_po W=1.41 L=28
xrb5 vdda ap5 0 sky130_fd_pr__res_high_po W=1.41 L=28
cpa5 an5 0 20f
cpb5 ap5 0 20f
xpa6 an6 hp6 pt6 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpb6 ap6 hn6 pt6 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpt6 pt6 vbn_pre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
xra6 vdda an6 0 sky130_fd_pr__res_high_po W=1.41 L=28
xrb6 vdda ap6 0 sky130_fd_pr__res_high_po W=1.41 L=28
cpa6 an6 0 20f
cpb6 ap6 0 20f
xpa7 an7 hp7 pt7 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpb7 ap7 hn7 pt7 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpt7 pt7 vbn_pre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
xra7 vdda an7 0 sky130_fd_pr__res_high_po W=1.41 L=28
xrb7 vdda ap7 0 sky130_fd_pr__res_high_po W=1.41 L=28
cpa7 an7 0 20f
cpb7 ap7 0 20f
xpa8 an8 hp8 pt8 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpb8 ap8 hn8 pt8 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpt8 pt8 vbn_pre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
xra8 vdda an8 0 sky130_fd_pr__res_high_po W=1.41 L=28
xrb8 vdda ap8 0 sky130_fd_pr__res_high_po W=1.41 L=28
cpa8 an8 0 20f
cpb8 ap8 0 20f
xpa9 an9 hp9 pt9 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpb9 ap9 hn9 pt9 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpt9 pt9 vbn_pre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
xra9 vdda an9 0 sky130_fd_pr__res_high_po W=1.41 L=28
xrb9 vdda ap9 0 sky130_fd_pr__res_high_po W=1.41 L=28
cpa9 an9 0 20f
cpb9 ap9 0 20f
xpa10 an10 hp10 pt10 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpb10 ap10 hn10 pt10 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpt10 pt10 vbn_pre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
xra10 vdda an10 0 sky130_fd_pr__res_high_po W=1.41 L=28
xrb10 vdda ap10 0 sky130_fd_pr__res_high_po W=1.41 L=28
cpa10 an10 0 20f
cpb10 ap10 0 20f
xpa11 an11 hp11 pt11 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpb11 ap11 hn11 pt11 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpt11 pt11 vbn_pre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
xra11 vdda an11 0 sky130_fd_pr__res_high_po W=1.41 L=28
xrb11 vdda ap11 0 sky130_fd_pr__res_high_po W=1.41 L=28
cpa11 an11 0 20f
cpb11 ap11 0 20f
xpa12 an12 hp12 pt12 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpb12 ap12 hn12 pt12 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpt12 pt12 vbn_pre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
xra12 vdda an12 0 sky130_fd_pr__res_high_po W=1.41 L=28
xrb12 vdda ap12 0 sky130_fd_pr__res_high_po W=1.41 L=28
cpa12 an12 0 20f
cpb12 ap12 0 20f
xpa13 an13 hp13 pt13 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpb13 ap13 hn13 pt13 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpt13 pt13 vbn_pre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
xra13 vdda an13 0 sky130_fd_pr__res_high_po W=1.41 L=28
xrb13 vdda ap13 0 sky130_fd_pr__res_high_po W=1.41 L=28
cpa13 an13 0 20f
cpb13 ap13 0 20f
xpa14 an14 hp14 pt14 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpb14 ap14 hn14 pt14 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpt14 pt14 vbn_pre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
xra14 vdda an14 0 sky130_fd_pr__res_high_po W=1.41 L=28
xrb14 vdda ap14 0 sky130_fd_pr__res_high_po W=1.41 L=28
cpa14 an14 0 20f
cpb14 ap14 0 20f
xpa15 an15 hp15 pt15 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpb15 ap15 hn15 pt15 0 sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpt15 pt15 vbn_pre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
xra15 vdda an15 0 sky130_fd_pr__res_high_po W=1.41 L=28
xrb15 vdda ap15 0 sky130_fd_pr__res_high_po W=1.41 L=28
cpa15 an15 0 20f
cpb15 ap15 0 20f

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
