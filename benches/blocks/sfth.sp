lodex_sfth block testbench, in the chain from folder to comparators at 200 MS/s
* ladder top common mode that the front end gives the folder pairs at tt; at another corner pass the value that
* tha_block and ladder_block show there (--at top=...), as the crossed-corner list does
.param top = 1.044

vdda vdda 0 {vdd}

* bias diodes, one contract unit each
ifold vdda vbn_fold 75u
xmfold vbn_fold vbn_fold fdeg 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xrfold fdeg 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
isfth vdda vbn_sfth 60u
xmsfth vbn_sfth vbn_sfth sdeg 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.80 as=5.80 pd=40.58 ps=40.58
xrsfth sdeg 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
ipre vdda vbn_pre 100u
xmpre vbn_pre vbn_pre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96

* clocks, 100 ps edges, CKD delta behind CKG
* at another corner pass the delta_fall_ns that bias_block shows there (--at delta=...)
.param delta = 0.93n
vckg ckg 0 pulse(0 {vdd} 1.95n 100p 100p 2.4n 5n)
vckd ckd 0 pulse(0 {vdd} {1.95n+delta} 100p 100p 2.4n 5n)

* held input of the front end: sample n is settled from the front end's track edge, 0.15 ns after the sfth hold edge
vin vin 0 pwl(0.000n -0.3063 {4.650n+delta} -0.3063 {4.750n+delta} -0.2030 {9.650n+delta} -0.2030 {9.750n+delta} -0.1970 {14.650n+delta} -0.1970 {14.750n+delta} -0.0970 {19.650n+delta} -0.0970 {19.750n+delta} -0.1030 {24.650n+delta} -0.1030 {24.750n+delta} 0.0095 {29.650n+delta} 0.0095 {29.750n+delta} 0.0155 {34.650n+delta} 0.0155 {34.750n+delta} 0.3563 {39.650n+delta} 0.3563 {39.750n+delta} 0.3063 {44.650n+delta} 0.3063 {44.750n+delta} 0.2030 {49.650n+delta} 0.2030 {49.750n+delta} 0.1970 {54.650n+delta} 0.1970 {54.750n+delta} 0.2938)
vcm cm 0 {top + 0.08}
esrcp srcp cm vin 0 0.5
esrcn srcn cm vin 0 -0.5

* ladder stand-in, follower output impedance at the tops and 1 mA sinks
rtopp srcp p0 80
rp0 p0 p1 12.5
rp1 p1 p2 12.5
rp2 p2 p3 12.5
rp3 p3 p4 12.5
rp4 p4 p5 12.5
rp5 p5 p6 12.5
rp6 p6 p7 12.5
rp7 p7 p8 12.5
rp8 p8 p9 12.5
rp9 p9 p10 12.5
rp10 p10 p11 12.5
rp11 p11 p12 12.5
rp12 p12 p13 12.5
rp13 p13 p14 12.5
rp14 p14 p15 12.5
rp15 p15 p16 12.5
rp16 p16 p17 12.5
rp17 p17 p18 12.5
rp18 p18 p19 12.5
rp19 p19 p20 12.5
rp20 p20 p21 12.5
rp21 p21 p22 12.5
rp22 p22 p23 12.5
rp23 p23 p24 12.5
rp24 p24 p25 12.5
rp25 p25 p26 12.5
rp26 p26 p27 12.5
rp27 p27 p28 12.5
rp28 p28 p29 12.5
rp29 p29 p30 12.5
rp30 p30 p31 12.5
rp31 p31 p32 12.5
rp32 p32 p33 12.5
rp33 p33 p34 12.5
rp34 p34 p35 12.5
rp35 p35 p36 12.5
rp36 p36 p37 12.5
rp37 p37 p38 12.5
rp38 p38 p39 12.5
isinkp p39 0 1m
rtopn srcn n0 80
rn0 n0 n1 12.5
rn1 n1 n2 12.5
rn2 n2 n3 12.5
rn3 n3 n4 12.5
rn4 n4 n5 12.5
rn5 n5 n6 12.5
rn6 n6 n7 12.5
rn7 n7 n8 12.5
rn8 n8 n9 12.5
rn9 n9 n10 12.5
rn10 n10 n11 12.5
rn11 n11 n12 12.5
rn12 n12 n13 12.5
rn13 n13 n14 12.5
rn14 n14 n15 12.5
rn15 n15 n16 12.5
rn16 n16 n17 12.5
rn17 n17 n18 12.5
rn18 n18 n19 12.5
rn19 n19 n20 12.5
rn20 n20 n21 12.5
rn21 n21 n22 12.5
rn22 n22 n23 12.5
rn23 n23 n24 12.5
rn24 n24 n25 12.5
rn25 n25 n26 12.5
rn26 n26 n27 12.5
rn27 n27 n28 12.5
rn28 n28 n29 12.5
rn29 n29 n30 12.5
rn30 n30 n31 12.5
rn31 n31 n32 12.5
rn32 n32 n33 12.5
rn33 n33 n34 12.5
rn34 n34 n35 12.5
rn35 n35 n36 12.5
rn36 n36 n37 12.5
rn37 n37 n38 12.5
rn38 n38 n39 12.5
isinkn n39 0 1m

* folder
xfold p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 p32 p33 p34 p35 p36 p37 p38 p39
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39
+ vbn_fold fp0 fn0 fp1 fn1 fp2 fn2 fp3 fn3 fp4 fn4 fp5 fn5 fp6 fn6 fp7 fn7 fp8 fn8 fp9 fn9 fp10 fn10 fp11 fn11 fp12 fn12 fp13 fn13 fp14 fn14 fp15 fn15
+ vdda 0 lodex_folder

* one sfth per folding signal
xs0 fp0 fn0 ckd vbn_sfth hp0 hn0 vdda 0 lodex_sfth
xs1 fp1 fn1 ckd vbn_sfth hp1 hn1 vdda 0 lodex_sfth
xs2 fp2 fn2 ckd vbn_sfth hp2 hn2 vdda 0 lodex_sfth
xs3 fp3 fn3 ckd vbn_sfth hp3 hn3 vdda 0 lodex_sfth
xs4 fp4 fn4 ckd vbn_sfth hp4 hn4 vdda 0 lodex_sfth
xs5 fp5 fn5 ckd vbn_sfth hp5 hn5 vdda 0 lodex_sfth
xs6 fp6 fn6 ckd vbn_sfth hp6 hn6 vdda 0 lodex_sfth
xs7 fp7 fn7 ckd vbn_sfth hp7 hn7 vdda 0 lodex_sfth
xs8 fp8 fn8 ckd vbn_sfth hp8 hn8 vdda 0 lodex_sfth
xs9 fp9 fn9 ckd vbn_sfth hp9 hn9 vdda 0 lodex_sfth
xs10 fp10 fn10 ckd vbn_sfth hp10 hn10 vdda 0 lodex_sfth
xs11 fp11 fn11 ckd vbn_sfth hp11 hn11 vdda 0 lodex_sfth
xs12 fp12 fn12 ckd vbn_sfth hp12 hn12 vdda 0 lodex_sfth
xs13 fp13 fn13 ckd vbn_sfth hp13 hn13 vdda 0 lodex_sfth
xs14 fp14 fn14 ckd vbn_sfth hp14 hn14 vdda 0 lodex_sfth
xs15 fp15 fn15 ckd vbn_sfth hp15 hn15 vdda 0 lodex_sfth

* fine comparators, C(i) reads F((i+8) mod 16), C08 to C15 crossed
xc0 hp8 hn8 ckg vbn_pre q0 qb0 vdda 0 lodex_cmp
xc1 hp9 hn9 ckg vbn_pre q1 qb1 vdda 0 lodex_cmp
xc2 hp10 hn10 ckg vbn_pre q2 qb2 vdda 0 lodex_cmp
xc3 hp11 hn11 ckg vbn_pre q3 qb3 vdda 0 lodex_cmp
xc4 hp12 hn12 ckg vbn_pre q4 qb4 vdda 0 lodex_cmp
xc5 hp13 hn13 ckg vbn_pre q5 qb5 vdda 0 lodex_cmp
xc6 hp14 hn14 ckg vbn_pre q6 qb6 vdda 0 lodex_cmp
xc7 hp15 hn15 ckg vbn_pre q7 qb7 vdda 0 lodex_cmp
xc8 hn0 hp0 ckg vbn_pre q8 qb8 vdda 0 lodex_cmp
xc9 hn1 hp1 ckg vbn_pre q9 qb9 vdda 0 lodex_cmp
xc10 hn2 hp2 ckg vbn_pre q10 qb10 vdda 0 lodex_cmp
xc11 hn3 hp3 ckg vbn_pre q11 qb11 vdda 0 lodex_cmp
xc12 hn4 hp4 ckg vbn_pre q12 qb12 vdda 0 lodex_cmp
xc13 hn5 hp5 ckg vbn_pre q13 qb13 vdda 0 lodex_cmp
xc14 hn6 hp6 ckg vbn_pre q14 qb14 vdda 0 lodex_cmp
xc15 hn7 hp7 ckg vbn_pre q15 qb15 vdda 0 lodex_cmp

* encoder input stand-in
xlq0n z0 q0 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlq0p z0 q0 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq0 q0 0 5f
xlq1n z1 q1 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlq1p z1 q1 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq1 q1 0 5f
xlq2n z2 q2 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlq2p z2 q2 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq2 q2 0 5f
xlq3n z3 q3 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlq3p z3 q3 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq3 q3 0 5f
xlq4n z4 q4 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlq4p z4 q4 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq4 q4 0 5f
xlq5n z5 q5 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlq5p z5 q5 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq5 q5 0 5f
xlq6n z6 q6 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlq6p z6 q6 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq6 q6 0 5f
xlq7n z7 q7 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlq7p z7 q7 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq7 q7 0 5f
xlq8n z8 q8 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlq8p z8 q8 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq8 q8 0 5f
xlq9n z9 q9 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlq9p z9 q9 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq9 q9 0 5f
xlq10n z10 q10 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlq10p z10 q10 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq10 q10 0 5f
xlq11n z11 q11 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlq11p z11 q11 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq11 q11 0 5f
xlq12n z12 q12 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlq12p z12 q12 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq12 q12 0 5f
xlq13n z13 q13 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlq13p z13 q13 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq13 q13 0 5f
xlq14n z14 q14 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlq14p z14 q14 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq14 q14 0 5f
xlq15n z15 q15 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlq15p z15 q15 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq15 q15 0 5f

.control
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 hp0 hn0 hp1 hn1 hp2 hn2 hp3 hn3 hp4 hn4 hp5 hn5 hp6 hn6 hp7 hn7 hp8 hn8 hp9 hn9 hp10 hn10 hp11 hn11 hp12 hn12 hp13 hn13 hp14 hn14 hp15 hn15 xc0.tail xc1.tail xc2.tail xc3.tail xc4.tail xc5.tail xc6.tail xc7.tail xc8.tail xc9.tail xc10.tail xc11.tail xc12.tail xc13.tail xc14.tail xc15.tail vdda ckd vin xs8.hold xc0.ckl
tran 10p 67.0n
let half = v(vdda)[0] / 2

* clock skews at one edge
meas tran tckl when v(xc0.ckl)=$&half rise=1 td=16n
meas tran ttrack when v(xs8.hold)=$&half fall=1 td=16n
meas tran tckdf when v(ckd)=$&half fall=1 td=16n
meas tran thold when v(xs8.hold)=$&half rise=1 td=16n
let track_skew_ns = (ttrack - tckl) * 1e9
let hold_delay_ns = (thold - tckdf) * 1e9
print track_skew_ns hold_delay_ns

* every bit of every sample against the ideal thresholds, and the held levels as each sample is decided
let t = time
let nsamp = 12
let errors = 0
let hold_low = 10
let hold_high = 0
let tail_low = 10
let ix = 0
let ie = 0
let iq = 0
let n = 0
while n lt nsamp
  let tx = n * 5e-9 + 2e-09
  let te = n * 5e-9 + 7e-09
  let tq = te + 2e-9
  while t[ix] lt tx
    let ix = ix + 1
  end
  while t[ie] lt te
    let ie = ie + 1
  end
  while t[iq] lt tq
    let iq = iq + 1
  end
  let xn = v(vin)[ix]
  let code = floor((xn + 0.4) / 0.0125)
  let s = code - 32 * floor(code / 32)
  let i = 0
  while i lt 16
    if i lt 15
      let want = (s ge i + 1) & (s le i + 16)
    else
      let want = s ge 16
    end
    let got = v(q$&i)[iq] gt half
    if got ne want
      let errors = errors + 1
      echo sample $&n at $&xn V, bit $&i wrong
    end
    let hold_low = min(hold_low, min(v(hp$&i)[ie], v(hn$&i)[ie]))
    let hold_high = max(hold_high, max(v(hp$&i)[ie], v(hn$&i)[ie]))
    let i = i + 1
  end
  let tail_low = min(tail_low, v(xc0.tail)[ie])
  let tail_low = min(tail_low, v(xc1.tail)[ie])
  let tail_low = min(tail_low, v(xc2.tail)[ie])
  let tail_low = min(tail_low, v(xc3.tail)[ie])
  let tail_low = min(tail_low, v(xc4.tail)[ie])
  let tail_low = min(tail_low, v(xc5.tail)[ie])
  let tail_low = min(tail_low, v(xc6.tail)[ie])
  let tail_low = min(tail_low, v(xc7.tail)[ie])
  let tail_low = min(tail_low, v(xc8.tail)[ie])
  let tail_low = min(tail_low, v(xc9.tail)[ie])
  let tail_low = min(tail_low, v(xc10.tail)[ie])
  let tail_low = min(tail_low, v(xc11.tail)[ie])
  let tail_low = min(tail_low, v(xc12.tail)[ie])
  let tail_low = min(tail_low, v(xc13.tail)[ie])
  let tail_low = min(tail_low, v(xc14.tail)[ie])
  let tail_low = min(tail_low, v(xc15.tail)[ie])
  let n = n + 1
end
let chain_errors = errors
let hold_min_v = hold_low
let hold_max_v = hold_high
let pre_tail_min_v = tail_low
print chain_errors hold_min_v hold_max_v pre_tail_min_v
.endc
.end
