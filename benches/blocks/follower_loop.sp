lodex_tha follower loop bench

* supplies, the reference and the clock source have their own
VDDA vdda 0 {vdd}
VAUX vaux 0 1.8

* IREF as V/R on a res_high_po, mirrored by PMOS into the pin
VSET vset 0 0.4
ESET rg 0 vset rs 200
XRN rd rg rs 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRR rs 0 0 sky130_fd_pr__res_high_po W=1.41 L=84
XRP1 rd rd vaux vaux sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRP2 iref rd vaux vaux sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* clock held low, so the front track-and-hold tracks throughout
VCK ck0 0 0
XCK1P ck1 ck0 vaux vaux sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCK1N ck1 ck0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCK2P clk ck1 vaux vaux sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCK2N clk ck1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VPD pd 0 0

XBIAS clk pd iref ckg ckgb ckd vbp vbnlad vbnfold vbnsfth vbnpre vdda 0 lodex_bias
CCKG ckg 0 0.55p
CCKGB ckgb 0 0.3p
CCKD ckd 0 0.3p $ sixteen sfth and the wire
* sfth and preamp lines loaded by wire only here
CWSFTH vbnsfth 0 3p
CWPRE vbnpre 0 1p

* input through 50 ohm a side
RSP sp inp 50
RSN sn inn 50
XTHA inp inn ckg ckd pd vbp op on vdda 0 lodex_tha
XLAD op on vbnlad P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 P26 P27 P28 P29 P30 P31 P32 P33 P34 P35 P36 P37 P38 P39 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31 N32 N33 N34 N35 N36 N37 N38 N39 0 lodex_ladder

* 10 mV differential steps with 20 ps edges at the bottom, middle and top of the range, 6 ns apart
VSP sp 0 pwl(0 0.2 10n 0.2 10.02n 0.205 16n 0.205 16.1n 0.4 22n 0.4 22.02n 0.405 28n 0.405 28.1n 0.6 34n 0.6 34.02n 0.605)
VSN sn 0 pwl(0 0.6 10n 0.6 10.02n 0.595 16n 0.595 16.1n 0.4 22n 0.4 22.02n 0.395 28n 0.395 28.1n 0.2 34n 0.2 34.02n 0.195)

* folder gate load, lumped, for the +FS state (P bottom and N top heavy), W 58 L 0.2 pairs
CLP0 P0 0 16f
CLN0 N0 0 85f
CLP1 P1 0 16f
CLN1 N1 0 85f
CLP2 P2 0 16f
CLN2 N2 0 85f
CLP3 P3 0 16f
CLN3 N3 0 85f
CLP4 P4 0 16f
CLN4 N4 0 85f
CLP5 P5 0 16f
CLN5 N5 0 85f
CLP6 P6 0 16f
CLN6 N6 0 85f
CLP7 P7 0 16f
CLN7 N7 0 85f
CLP8 P8 0 16f
CLN8 N8 0 85f
CLP9 P9 0 16f
CLN9 N9 0 85f
CLP10 P10 0 16f
CLN10 N10 0 85f
CLP11 P11 0 16f
CLN11 N11 0 16f
CLP12 P12 0 16f
CLN12 N12 0 16f
CLP13 P13 0 16f
CLN13 N13 0 16f
CLP14 P14 0 16f
CLN14 N14 0 16f
CLP15 P15 0 16f
CLN15 N15 0 16f
CLP16 P16 0 16f
CLN16 N16 0 16f
CLP17 P17 0 16f
CLN17 N17 0 16f
CLP18 P18 0 16f
CLN18 N18 0 16f
CLP19 P19 0 16f
CLN19 N19 0 16f
CLP20 P20 0 16f
CLN20 N20 0 16f
CLP21 P21 0 16f
CLN21 N21 0 16f
CLP22 P22 0 16f
CLN22 N22 0 16f
CLP23 P23 0 16f
CLN23 N23 0 16f
CLP24 P24 0 16f
CLN24 N24 0 16f
CLP25 P25 0 16f
CLN25 N25 0 16f
CLP26 P26 0 16f
CLN26 N26 0 16f
CLP27 P27 0 16f
CLN27 N27 0 16f
CLP28 P28 0 16f
CLN28 N28 0 16f
CLP29 P29 0 85f
CLN29 N29 0 16f
CLP30 P30 0 85f
CLN30 N30 0 16f
CLP31 P31 0 85f
CLN31 N31 0 16f
CLP32 P32 0 85f
CLN32 N32 0 16f
CLP33 P33 0 85f
CLN33 N33 0 16f
CLP34 P34 0 85f
CLN34 N34 0 16f
CLP35 P35 0 85f
CLN35 N35 0 16f
CLP36 P36 0 85f
CLN36 N36 0 16f
CLP37 P37 0 85f
CLN37 N37 0 16f
CLP38 P38 0 85f
CLN38 N38 0 16f
CLP39 P39 0 85f
CLN39 N39 0 16f
CWFOLD vbnfold 0 5p

.control
save op on P39 N39
tran 2p 40n

* overshoot of the top difference against its settled change, each step read over 4 ns
let diff = v(op) - v(on)
meas tran d0_a find diff at=9.9n
meas tran d1_a find diff at=15.9n
meas tran pk_a max diff from=10n to=14n
meas tran d0_b find diff at=21.9n
meas tran d1_b find diff at=27.9n
meas tran pk_b max diff from=22n to=26n
meas tran d0_c find diff at=33.9n
meas tran d1_c find diff at=39.9n
meas tran pk_c max diff from=34n to=38n
let over_a = (pk_a-d1_a)/(d1_a-d0_a)*100
let over_b = (pk_b-d1_b)/(d1_b-d0_b)*100
let over_c = (pk_c-d1_c)/(d1_c-d0_c)*100
let gain_a = (d1_a-d0_a)/0.01
let gain_b = (d1_b-d0_b)/0.01
let gain_c = (d1_c-d0_c)/0.01
print over_a over_b over_c gain_a gain_b gain_c

* time constant of the top difference and the far-tap lag behind it, from 63 % of the middle step
let target = d0_b + 0.632*(d1_b-d0_b)
meas tran t63 when diff=target rise=1 from=22n
let top_tau_ps = (t63-22.01n)*1e12
let far = v(P39) - v(N39)
meas tran f0_b find far at=21.9n
meas tran f1_b find far at=27.9n
let far_target = f0_b + 0.632*(f1_b-f0_b)
meas tran f63 when far=far_target rise=1 from=22n
let far_lag_ps = (f63-t63)*1e12
print top_tau_ps far_lag_ps
.endc
.end
