lodex folder crossing mismatch testbench
.param vstripe=10.8m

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

* bias block powered up, CLK held low so that the front track-and-hold tracks throughout
vclk clksource 0 0
rclk clksource clk 1k
vpd pdsource 0 0
rpd pdsource pd 1k
xbias clk pd iref ckg ckgb ckd vbp_tha vbn_lad vbn_fold vbn_sfth vbn_pre vdda 0 lodex_bias

* differential input ramp from -60 mV to +90 mV at 0.40 V common mode, through 50 ohm a side
* Pair 20 crosses near +12.8 mV at every corner, so the ramp leaves more than 70 mV of input on either side,
* over ten sigma of a crossing's offset.
vd vd 0 pwl(0 -60m 100n -60m 3.1u 90m)
vcm cm 0 0.4
esp sp cm vd 0 0.5
esn sn cm vd 0 -0.5
rsp sp inp 50
rsn sn inn 50

xtha inp inn ckg ckd pd vbp_tha op on vdda 0 lodex_tha
xlad op on vbn_lad p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19
+ p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 p32 p33 p34 p35 p36 p37 p38 p39
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19
+ n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 0 lodex_ladder

* Forty copies of the crossing cell of pair 20 of folder 4, all reading P20 against N19. Each copy is the pair
* (A on P20 into FN, B on N19 into FP), its own tail on its resistor, its two loads, and the tails of pairs
* 12 and 36 (into FP) and 4 and 28 (into FN), which are fully steered at this crossing. Every instance of the
* subcircuit draws its own mismatch, and a 0 V ammeter sits in every drain.
* The interpolation ring is left out, as in the pair offset testbench.
.subckt crossing_cell p n vbn vdda vss
va fn da 0
xma da p tail vss sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
vb fp db 0
xmb db n tail vss sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
xmt tail vbn deg vss sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xrt deg vss vss sky130_fd_pr__res_high_po W=2.85 L=3.1
xrlp vdda fp vss sky130_fd_pr__res_high_po W=2.85 L=12.7
xrln vdda fn vss sky130_fd_pr__res_high_po W=2.85 L=12.7
vp1 fp dp1 0
xmtp1 dp1 vbn sp1 vss sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xrtp1 sp1 vss vss sky130_fd_pr__res_high_po W=2.85 L=3.1
vp2 fp dp2 0
xmtp2 dp2 vbn sp2 vss sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xrtp2 sp2 vss vss sky130_fd_pr__res_high_po W=2.85 L=3.1
vn1 fn dn1 0
xmtn1 dn1 vbn sn1 vss sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xrtn1 sn1 vss vss sky130_fd_pr__res_high_po W=2.85 L=3.1
vn2 fn dn2 0
xmtn2 dn2 vbn sn2 vss sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xrtn2 sn2 vss vss sky130_fd_pr__res_high_po W=2.85 L=3.1
.ends crossing_cell

x0 p20 n19 vbn_fold vdda 0 crossing_cell
x1 p20 n19 vbn_fold vdda 0 crossing_cell
x2 p20 n19 vbn_fold vdda 0 crossing_cell
x3 p20 n19 vbn_fold vdda 0 crossing_cell
x4 p20 n19 vbn_fold vdda 0 crossing_cell
x5 p20 n19 vbn_fold vdda 0 crossing_cell
x6 p20 n19 vbn_fold vdda 0 crossing_cell
x7 p20 n19 vbn_fold vdda 0 crossing_cell
x8 p20 n19 vbn_fold vdda 0 crossing_cell
x9 p20 n19 vbn_fold vdda 0 crossing_cell
x10 p20 n19 vbn_fold vdda 0 crossing_cell
x11 p20 n19 vbn_fold vdda 0 crossing_cell
x12 p20 n19 vbn_fold vdda 0 crossing_cell
x13 p20 n19 vbn_fold vdda 0 crossing_cell
x14 p20 n19 vbn_fold vdda 0 crossing_cell
x15 p20 n19 vbn_fold vdda 0 crossing_cell
x16 p20 n19 vbn_fold vdda 0 crossing_cell
x17 p20 n19 vbn_fold vdda 0 crossing_cell
x18 p20 n19 vbn_fold vdda 0 crossing_cell
x19 p20 n19 vbn_fold vdda 0 crossing_cell
x20 p20 n19 vbn_fold vdda 0 crossing_cell
x21 p20 n19 vbn_fold vdda 0 crossing_cell
x22 p20 n19 vbn_fold vdda 0 crossing_cell
x23 p20 n19 vbn_fold vdda 0 crossing_cell
x24 p20 n19 vbn_fold vdda 0 crossing_cell
x25 p20 n19 vbn_fold vdda 0 crossing_cell
x26 p20 n19 vbn_fold vdda 0 crossing_cell
x27 p20 n19 vbn_fold vdda 0 crossing_cell
x28 p20 n19 vbn_fold vdda 0 crossing_cell
x29 p20 n19 vbn_fold vdda 0 crossing_cell
x30 p20 n19 vbn_fold vdda 0 crossing_cell
x31 p20 n19 vbn_fold vdda 0 crossing_cell
x32 p20 n19 vbn_fold vdda 0 crossing_cell
x33 p20 n19 vbn_fold vdda 0 crossing_cell
x34 p20 n19 vbn_fold vdda 0 crossing_cell
x35 p20 n19 vbn_fold vdda 0 crossing_cell
x36 p20 n19 vbn_fold vdda 0 crossing_cell
x37 p20 n19 vbn_fold vdda 0 crossing_cell
x38 p20 n19 vbn_fold vdda 0 crossing_cell
x39 p20 n19 vbn_fold vdda 0 crossing_cell

* One hundred ladder stripes (the stripe of lodex_ladder_segment), each on its own ammeter. The 10.8 mV across
* them gives about the 0.1 mA of one stripe in the ladder at tt. A segment holds its twenty stripes as m = 20,
* which share one draw, so the spread of a single stripe is read here.
.subckt ladder_stripe top vss
vs top s 0
xr s vss vss sky130_fd_pr__res_high_po W=5.73 L=0.63
.ends ladder_stripe

vstripe stripe 0 {vstripe}
xs0 stripe 0 ladder_stripe
xs1 stripe 0 ladder_stripe
xs2 stripe 0 ladder_stripe
xs3 stripe 0 ladder_stripe
xs4 stripe 0 ladder_stripe
xs5 stripe 0 ladder_stripe
xs6 stripe 0 ladder_stripe
xs7 stripe 0 ladder_stripe
xs8 stripe 0 ladder_stripe
xs9 stripe 0 ladder_stripe
xs10 stripe 0 ladder_stripe
xs11 stripe 0 ladder_stripe
xs12 stripe 0 ladder_stripe
xs13 stripe 0 ladder_stripe
xs14 stripe 0 ladder_stripe
xs15 stripe 0 ladder_stripe
xs16 stripe 0 ladder_stripe
xs17 stripe 0 ladder_stripe
xs18 stripe 0 ladder_stripe
xs19 stripe 0 ladder_stripe
xs20 stripe 0 ladder_stripe
xs21 stripe 0 ladder_stripe
xs22 stripe 0 ladder_stripe
xs23 stripe 0 ladder_stripe
xs24 stripe 0 ladder_stripe
xs25 stripe 0 ladder_stripe
xs26 stripe 0 ladder_stripe
xs27 stripe 0 ladder_stripe
xs28 stripe 0 ladder_stripe
xs29 stripe 0 ladder_stripe
xs30 stripe 0 ladder_stripe
xs31 stripe 0 ladder_stripe
xs32 stripe 0 ladder_stripe
xs33 stripe 0 ladder_stripe
xs34 stripe 0 ladder_stripe
xs35 stripe 0 ladder_stripe
xs36 stripe 0 ladder_stripe
xs37 stripe 0 ladder_stripe
xs38 stripe 0 ladder_stripe
xs39 stripe 0 ladder_stripe
xs40 stripe 0 ladder_stripe
xs41 stripe 0 ladder_stripe
xs42 stripe 0 ladder_stripe
xs43 stripe 0 ladder_stripe
xs44 stripe 0 ladder_stripe
xs45 stripe 0 ladder_stripe
xs46 stripe 0 ladder_stripe
xs47 stripe 0 ladder_stripe
xs48 stripe 0 ladder_stripe
xs49 stripe 0 ladder_stripe
xs50 stripe 0 ladder_stripe
xs51 stripe 0 ladder_stripe
xs52 stripe 0 ladder_stripe
xs53 stripe 0 ladder_stripe
xs54 stripe 0 ladder_stripe
xs55 stripe 0 ladder_stripe
xs56 stripe 0 ladder_stripe
xs57 stripe 0 ladder_stripe
xs58 stripe 0 ladder_stripe
xs59 stripe 0 ladder_stripe
xs60 stripe 0 ladder_stripe
xs61 stripe 0 ladder_stripe
xs62 stripe 0 ladder_stripe
xs63 stripe 0 ladder_stripe
xs64 stripe 0 ladder_stripe
xs65 stripe 0 ladder_stripe
xs66 stripe 0 ladder_stripe
xs67 stripe 0 ladder_stripe
xs68 stripe 0 ladder_stripe
xs69 stripe 0 ladder_stripe
xs70 stripe 0 ladder_stripe
xs71 stripe 0 ladder_stripe
xs72 stripe 0 ladder_stripe
xs73 stripe 0 ladder_stripe
xs74 stripe 0 ladder_stripe
xs75 stripe 0 ladder_stripe
xs76 stripe 0 ladder_stripe
xs77 stripe 0 ladder_stripe
xs78 stripe 0 ladder_stripe
xs79 stripe 0 ladder_stripe
xs80 stripe 0 ladder_stripe
xs81 stripe 0 ladder_stripe
xs82 stripe 0 ladder_stripe
xs83 stripe 0 ladder_stripe
xs84 stripe 0 ladder_stripe
xs85 stripe 0 ladder_stripe
xs86 stripe 0 ladder_stripe
xs87 stripe 0 ladder_stripe
xs88 stripe 0 ladder_stripe
xs89 stripe 0 ladder_stripe
xs90 stripe 0 ladder_stripe
xs91 stripe 0 ladder_stripe
xs92 stripe 0 ladder_stripe
xs93 stripe 0 ladder_stripe
xs94 stripe 0 ladder_stripe
xs95 stripe 0 ladder_stripe
xs96 stripe 0 ladder_stripe
xs97 stripe 0 ladder_stripe
xs98 stripe 0 ladder_stripe
xs99 stripe 0 ladder_stripe

.control
set cells = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 )
set stripes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99 )

* the save list is given vector by vector, because a save of a variable that holds a list saves nothing
save v(vd) v(p20) v(n19)
foreach cell $cells
  save v(x{$cell}.fp) v(x{$cell}.fn) i(v.x{$cell}.va) i(v.x{$cell}.vb) i(v.x{$cell}.vp1) i(v.x{$cell}.vp2) i(v.x{$cell}.vn1) i(v.x{$cell}.vn2)
end
foreach stripe $stripes
  save i(v.xs{$stripe}.vs)
end

* ramp of 150 mV in 3 us, one point per 20 ns, about 1 mV of input a row
* The cells settle in well under a nanosecond, so their lag behind the gates is about 10 uV and alike in all.
tran 20n 3.1u 0.1u 20n

let vin = v(vd)
let vg = v(p20) - v(n19)
set columns = ( vin vg )
foreach cell $cells
  let out{$cell} = v(x{$cell}.fp) - v(x{$cell}.fn)
  let ia{$cell} = i(v.x{$cell}.va)
  let ib{$cell} = i(v.x{$cell}.vb)
  let ip1_{$cell} = i(v.x{$cell}.vp1)
  let ip2_{$cell} = i(v.x{$cell}.vp2)
  let in1_{$cell} = i(v.x{$cell}.vn1)
  let in2_{$cell} = i(v.x{$cell}.vn2)
  set columns = ( $columns out{$cell} ia{$cell} ib{$cell} ip1_{$cell} ip2_{$cell} in1_{$cell} in2_{$cell} )
end
foreach stripe $stripes
  let is{$stripe} = i(v.xs{$stripe}.vs)
  set columns = ( $columns is{$stripe} )
end

set wr_singlescale
set wr_vecnames
wrdata folder_mismatch.txt $columns
.endc
.end
