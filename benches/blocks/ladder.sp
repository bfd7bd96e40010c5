lodex_ladder block bench
.include ../clock.spice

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

* clock with 100 ps edges through inverters on the auxiliary supply, rising edges at 1 ns + 5k ns
VCK ck0 0 pulse(0 1.8 {tclk} {tedge} {tedge} {duty*tper-tedge} {tper})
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

* full-scale step centred 0.5 ns before the fifth CKG edge, then held; the CKG delay behind the clock source
* is measured in a short first run
.param ckgdelay=0.37n tstep={tclk+tedge/2+4*tper+ckgdelay-0.55n}
VSP sp 0 pwl(0 0.175 10.45n 0.175 10.55n 0.2 {tstep} 0.2 {tstep+0.1n} 0.6)
VSN sn 0 pwl(0 0.575 10.45n 0.575 10.55n 0.6 {tstep} 0.6 {tstep+0.1n} 0.2)

* folder array as the ladder load
XFOLD P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 P26 P27 P28 P29 P30 P31 P32 P33 P34 P35 P36 P37 P38 P39 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31 N32 N33 N34 N35 N36 N37 N38 N39 vbnfold F00P F00N F01P F01N F02P F02N F03P F03N F04P F04N F05P F05N F06P F06N F07P F07N F08P F08N F09P F09N F10P F10N F11P F11N F12P F12N F13P F13N F14P F14N F15P F15N vdda 0 lodex_folder
CF00P F00P 0 20f
CF00N F00N 0 20f
CF01P F01P 0 20f
CF01N F01N 0 20f
CF02P F02P 0 20f
CF02N F02N 0 20f
CF03P F03P 0 20f
CF03N F03N 0 20f
CF04P F04P 0 20f
CF04N F04N 0 20f
CF05P F05P 0 20f
CF05N F05N 0 20f
CF06P F06P 0 20f
CF06N F06N 0 20f
CF07P F07P 0 20f
CF07N F07N 0 20f
CF08P F08P 0 20f
CF08N F08N 0 20f
CF09P F09P 0 20f
CF09N F09N 0 20f
CF10P F10P 0 20f
CF10N F10N 0 20f
CF11P F11P 0 20f
CF11N F11N 0 20f
CF12P F12P 0 20f
CF12N F12N 0 20f
CF13P F13P 0 20f
CF13N F13N 0 20f
CF14P F14P 0 20f
CF14N F14N 0 20f
CF15P F15P 0 20f
CF15N F15N 0 20f

.control
tran 10p 4n
let half = v(vdda)[0] / 2
meas tran tckg when v(ckg)=$&half rise=1
meas tran traw when v(ck0)=0.9 rise=1
let delay = tckg - traw
alterparam ckgdelay = $&delay
set ckgdelay = $&delay
reset
save vdda ck0 ckg ckd op on P0 P39 N0 N39 xtha.hp xtha.hn @m.xlad.xmp.msky130_fd_pr__nfet_01v8[vdsat] @m.xlad.xmn.msky130_fd_pr__nfet_01v8[vdsat]
tran 10p 36n

* sampling edge after the step, read as the sfth holds on the next CKD fall, reference two periods on
let half = v(vdda)[0] / 2
meas tran ts when v(ckg)=$&half rise=5
meas tran traw5 when v(ck0)=0.9 rise=5
meas tran tread when v(ckd)=$&half fall=1 td=$&ts
let step_lead_ns = (ts - traw5 - $ckgdelay) * 1e9 + 0.5
let tread_ns = (tread - ts) * 1e9
let tref = ts+12.5e-9
meas tran p39_r find v(P39) at=tread
meas tran p39_f find v(P39) at=tref
meas tran n39_r find v(N39) at=tread
meas tran n39_f find v(N39) at=tref
meas tran p0_r find v(P0) at=tread
meas tran p0_f find v(P0) at=tref
meas tran n0_r find v(N0) at=tread
meas tran n0_f find v(N0) at=tref
meas tran hp_r find v(xtha.hp) at=tread
meas tran hp_f find v(xtha.hp) at=tref
meas tran hn_r find v(xtha.hn) at=tread
meas tran hn_f find v(xtha.hn) at=tref
let err_p39_mv = (p39_r-p39_f)*1e3
let err_n39_mv = (n39_r-n39_f)*1e3
let err_pair39_mv = (p39_r-n0_r-p39_f+n0_f)*1e3
let err_pair0_mv = (p0_r-n39_r-p0_f+n39_f)*1e3
let err_top_mv = (p0_r-n0_r-p0_f+n0_f)*1e3
let err_hold_mv = (hp_r-hn_r-hp_f+hn_f)*1e3
print step_lead_ns tread_ns err_p39_mv err_n39_mv err_pair39_mv err_pair0_mv err_top_mv err_hold_mv

* ladder bottoms and sink headroom, lowest inputs on each side
meas tran p39_low find v(P39) at=10n
meas tran vdsat_p find @m.xlad.xmp.msky130_fd_pr__nfet_01v8[vdsat] at=10n
meas tran n39_low find v(N39) at=tref
meas tran vdsat_n find @m.xlad.xmn.msky130_fd_pr__nfet_01v8[vdsat] at=tref
let sink_margin_p_mv = (p39_low-vdsat_p)*1e3
let sink_margin_n_mv = (n39_low-vdsat_n)*1e3
print p39_low n39_low sink_margin_p_mv sink_margin_n_mv
.endc
.end

