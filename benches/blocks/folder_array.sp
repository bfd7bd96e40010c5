lodex_folder array ramp through the ladder, front track-and-hold tracking
.param tsettle=200n tramp=2u vcm=0.4 nudge=0

.include ../../spice/lodex_bias.spice
.include ../../spice/lodex_tha.spice
.include ../../spice/lodex_ladder.spice
.include ../../spice/lodex_sfth.spice

vdda vdda 0 {vdd}

* reference current, V/R on a res_high_po resistor, on its own supply
* the amplifier stands for the system's reference loop outside the IP, clamped to the rails
vref vref 0 {vdd}
vbandgap bandgap 0 0.5
bloop refgate 0 v=min(max(200*(v(bandgap)-v(refsense)), 0), vdd)
xrefn refdrain refgate refsense 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefr refsense 0 0 sky130_fd_pr__res_high_po W=0.69 L=52
xrefp1 refdrain refdrain vref vref sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=43 ps=64.5
xrefp2 iref refdrain vref vref sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=43 ps=64.5

* CLK held low keeps CKG low, so the front track-and-hold tracks throughout
vclk clk 0 0
vpd pd 0 0
xbias clk pd iref ckg ckgb ckd vbp vbnlad vbnfold vbnsfth vbnpre vdda 0 lodex_bias
cckg ckg 0 0.55p
cckgb ckgb 0 0.3p
cpre vbnpre 0 1p

* differential ramp from -0.45 V to +0.45 V through 50 ohm a side
vin vin 0 pwl(0 -0.45 {tsettle} -0.45 {tsettle+tramp} 0.45)
bsrcp srcp 0 v={vcm}+v(vin)/2
bsrcn srcn 0 v={vcm}-v(vin)/2
rinp srcp inp 50
rinn srcn inn 50

xtha inp inn ckg ckd pd vbp op on vdda 0 lodex_tha
xlad op on vbnlad p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 p32 p33 p34 p35 p36 p37 p38 p39
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 0 lodex_ladder
* the model raises the gate of pair 20 by nudge to read how the interpolation ring spreads one pair's offset
vnudge p20f p20 {nudge}
xfold p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20f p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 p32 p33 p34 p35 p36 p37 p38 p39
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39
+ vbnfold f00p f00n f01p f01n f02p f02n f03p f03n f04p f04n f05p f05n f06p f06n f07p f07n
+ f08p f08n f09p f09n f10p f10n f11p f11n f12p f12n f13p f13n f14p f14n f15p f15n vdda 0 lodex_folder

* each folding signal loaded by its sfth, held in track
vtrack track 0 {vdd}
xs00 f00p f00n track vbnsfth h00p h00n vdda 0 lodex_sfth
xs01 f01p f01n track vbnsfth h01p h01n vdda 0 lodex_sfth
xs02 f02p f02n track vbnsfth h02p h02n vdda 0 lodex_sfth
xs03 f03p f03n track vbnsfth h03p h03n vdda 0 lodex_sfth
xs04 f04p f04n track vbnsfth h04p h04n vdda 0 lodex_sfth
xs05 f05p f05n track vbnsfth h05p h05n vdda 0 lodex_sfth
xs06 f06p f06n track vbnsfth h06p h06n vdda 0 lodex_sfth
xs07 f07p f07n track vbnsfth h07p h07n vdda 0 lodex_sfth
xs08 f08p f08n track vbnsfth h08p h08n vdda 0 lodex_sfth
xs09 f09p f09n track vbnsfth h09p h09n vdda 0 lodex_sfth
xs10 f10p f10n track vbnsfth h10p h10n vdda 0 lodex_sfth
xs11 f11p f11n track vbnsfth h11p h11n vdda 0 lodex_sfth
xs12 f12p f12n track vbnsfth h12p h12n vdda 0 lodex_sfth
xs13 f13p f13n track vbnsfth h13p h13n vdda 0 lodex_sfth
xs14 f14p f14n track vbnsfth h14p h14n vdda 0 lodex_sfth
xs15 f15p f15n track vbnsfth h15p h15n vdda 0 lodex_sfth

.save v(vin) v(f00p) v(f00n) v(f01p) v(f01n) v(f02p) v(f02n) v(f03p) v(f03n) v(f04p) v(f04n) v(f05p) v(f05n)
+ v(f06p) v(f06n) v(f07p) v(f07n) v(f08p) v(f08n) v(f09p) v(f09n) v(f10p) v(f10n) v(f11p) v(f11n)
+ v(f12p) v(f12n) v(f13p) v(f13n) v(f14p) v(f14n) v(f15p) v(f15n)

.control
* tran takes no parameters here: tsettle + tramp and tsettle as numbers
tran 2n 2.2u 0.2u 4n
let f00 = v(f00p) - v(f00n)
let f01 = v(f01p) - v(f01n)
let f02 = v(f02p) - v(f02n)
let f03 = v(f03p) - v(f03n)
let f04 = v(f04p) - v(f04n)
let f05 = v(f05p) - v(f05n)
let f06 = v(f06p) - v(f06n)
let f07 = v(f07p) - v(f07n)
let f08 = v(f08p) - v(f08n)
let f09 = v(f09p) - v(f09n)
let f10 = v(f10p) - v(f10n)
let f11 = v(f11p) - v(f11n)
let f12 = v(f12p) - v(f12n)
let f13 = v(f13p) - v(f13n)
let f14 = v(f14p) - v(f14n)
let f15 = v(f15p) - v(f15n)
set wr_singlescale
set wr_vecnames
wrdata folding.txt v(vin) f00 f01 f02 f03 f04 f05 f06 f07 f08 f09 f10 f11 f12 f13 f14 f15
.endc
.end
