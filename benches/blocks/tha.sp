lodex_tha block bench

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
VCK ck0 0 pulse(0 1.8 1n 0.1n 0.1n 2.4n 5n)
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
* T/H supply on its own meter
VITHA vdda vdda_tha 0
XTHA inp inn ckg ckd pd vbp op on vdda_tha 0 lodex_tha
XLAD op on vbnlad P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 P26 P27 P28 P29 P30 P31 P32 P33 P34 P35 P36 P37 P38 P39 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31 N32 N33 N34 N35 N36 N37 N38 N39 0 lodex_ladder

* levels over the range, then mid-scale; a full-scale step 0.5 ns before edge 13, a full-scale step in the
* hold of edge 14, rails from 77 ns and a step from the rails 0.5 ns before edge 17
.param ckgdelay=0.4n t13={66n+ckgdelay} t17={86n+ckgdelay}
VSP sp0 0 pwl(0 0.175 19.5n 0.175 19.6n 0.625 29.5n 0.625 29.6n 0.625 39.5n 0.625 39.6n 0.175 49.5n 0.175 49.6n 0.4
+ 60.4n 0.4 60.5n 0.2 {t13-0.55n} 0.2 {t13-0.45n} 0.6 72.55n 0.6 72.65n 0.2 76.95n 0.2 77.05n 0 {t17-0.55n} 0 {t17-0.45n} 0.6)
VSN sn0 0 pwl(0 0.625 19.5n 0.625 19.6n 0.175 29.5n 0.175 29.6n 0.225 39.5n 0.225 39.6n 0.575 49.5n 0.575 49.6n 0.4
+ 60.4n 0.4 60.5n 0.6 {t13-0.55n} 0.6 {t13-0.45n} 0.2 72.55n 0.2 72.65n 0.6 76.95n 0.6 77.05n 1.8 {t17-0.55n} 1.8 {t17-0.45n} 0.2)
* small-signal inputs for the track bandwidth
VAP sp sp0 dc 0 ac 1
VAN sn sn0 dc 0 ac 1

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
* CKG delay behind the clock source, from a short first run
save ck0 ckg vdda
tran 10p 4n
let half = v(vdda)[0] / 2
meas tran tckg when v(ckg)=$&half rise=1
meas tran traw when v(ck0)=0.9 rise=1
let delay = tckg - traw
alterparam ckgdelay = $&delay
reset

* track bandwidth, P side at 0.175 V and N side at 0.625 V
save sp sn xtha.hp xtha.hn
ac dec 40 10meg 100g
let gain_p = abs(v(xtha.hp)/v(sp))
let gain_n = abs(v(xtha.hn)/v(sn))
meas ac bw_p when gain_p=0.7071 fall=1
meas ac bw_n when gain_n=0.7071 fall=1
let bandwidth_mhz = min(bw_p, bw_n)/1e6
let acq_tau_p_ps = 1e12/(2*pi*bw_p)
let acq_tau_n_ps = 1e12/(2*pi*bw_n)
print bandwidth_mhz acq_tau_p_ps acq_tau_n_ps

save inp inn ckg ckd vdda i(vitha) P0 P39 xtha.hp xtha.hn xtha.trk op on xtha.xp xtha.dp xtha.nb xtha.vcn xtha.vr @m.xtha.xip.msky130_fd_pr__pfet_01v8[vdsat] @m.xtha.xbp.msky130_fd_pr__pfet_01v8[vdsat] @m.xtha.xap.msky130_fd_pr__nfet_01v8[vdsat] @m.xtha.xqp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xtha.xfp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xtha.xb1.msky130_fd_pr__pfet_01v8[vdsat] @m.xtha.xb3.msky130_fd_pr__pfet_01v8[vdsat] @m.xtha.xb5.msky130_fd_pr__nfet_01v8[vdsat]
tran 10p 95n

* edges of sample 11 (55 ns) and the track return before it
meas tran tck_rise when v(ckg)=0.9 rise=11
meas tran trk_fall when v(xtha.trk)=0.9 fall=11
meas tran tck_fall when v(ckd)=0.9 fall=10
meas tran trk_rise when v(xtha.trk)=0.9 rise=1 td=48.5n
let sample_delay_ps = (trk_fall-tck_rise)*1e12
let track_return_ns = (trk_rise-tck_fall)*1e9
print sample_delay_ps track_return_ns

* held levels over the input range, end of each hold
meas tran hp_a find v(xtha.hp) at=18.4n
meas tran hn_a find v(xtha.hn) at=18.4n
meas tran op_a find v(op) at=18.4n
meas tran on_a find v(on) at=18.4n
meas tran hp_b find v(xtha.hp) at=28.4n
meas tran op_b find v(op) at=28.4n
meas tran on_b find v(on) at=28.4n
meas tran hp_c find v(xtha.hp) at=38.4n
meas tran op_c find v(op) at=38.4n
meas tran hp_d find v(xtha.hp) at=48.4n
meas tran op_d find v(op) at=48.4n
print hp_a hn_a op_a on_a hp_b op_b on_b hp_c op_c hp_d op_d
let op_max = op_c
let op_min = op_d

* source headroom where OP is highest
meas tran vdsat_src find @m.xtha.xip.msky130_fd_pr__pfet_01v8[vdsat] at=38.4n
meas tran vdda_c find v(vdda) at=38.4n
let src_margin_mv = (vdda_c-op_c-abs(vdsat_src))*1e3
print op_max op_min src_margin_mv

* follower gain from the input and the input-referred step of one ladder segment
meas tran p0_c find v(P0) at=38.4n
meas tran p39_c find v(P39) at=38.4n
let gain = (op_c-op_d)/0.45
let segment_in_mv = (p0_c-p39_c)/39/gain*1e3
print gain segment_in_mv

* pedestal and droop at mid-scale, droop over 1 ns from 1 ns after the edge
meas tran hp_m find v(xtha.hp) at=58.4n
meas tran hn_m find v(xtha.hn) at=58.4n
meas tran hp_m0 find v(xtha.hp) at=57.4n
meas tran hn_m0 find v(xtha.hn) at=57.4n
let pedestal_mv = (hp_m-0.4)*1e3
let pedestal_diff_mv = (hp_m-hn_m)*1e3
let droop_mv = (hp_m-hp_m0)*1e3
let droop_diff_mv = (hp_m-hn_m-hp_m0+hn_m0)*1e3
print pedestal_mv pedestal_diff_mv droop_mv droop_diff_mv

* mean T/H supply current over two periods at mid-scale
meas tran idd_tha avg i(vitha) from=50.4n to=60.4n
let idd_tha_ma = idd_tha*1e3
print idd_tha_ma

* step 0.5 ns before edge 13 against the settled sample of edge 14, at the sampling instant and late in the hold
let half = v(vdda)[0] / 2
meas tran ts13 when v(xtha.trk)=$&half fall=14
meas tran hp_s13 find v(xtha.hp) when v(xtha.trk)=$&half fall=14
meas tran hn_s13 find v(xtha.hn) when v(xtha.trk)=$&half fall=14
let tl13 = ts13 + 2n
meas tran hp_l13 find v(xtha.hp) at=tl13
meas tran hn_l13 find v(xtha.hn) at=tl13
meas tran ts14 when v(xtha.trk)=$&half fall=15
meas tran hp_s14 find v(xtha.hp) when v(xtha.trk)=$&half fall=15
meas tran hn_s14 find v(xtha.hn) when v(xtha.trk)=$&half fall=15
let tl14 = ts14 + 2n
meas tran hp_l14 find v(xtha.hp) at=tl14
meas tran hn_l14 find v(xtha.hn) at=tl14
meas tran ts17 when v(xtha.trk)=$&half fall=18
meas tran hp_s17 find v(xtha.hp) when v(xtha.trk)=$&half fall=18
meas tran hn_s17 find v(xtha.hn) when v(xtha.trk)=$&half fall=18
let tl17 = ts17 + 2n
meas tran hp_l17 find v(xtha.hp) at=tl17
meas tran hn_l17 find v(xtha.hn) at=tl17
meas tran ts18 when v(xtha.trk)=$&half fall=19
meas tran hp_s18 find v(xtha.hp) when v(xtha.trk)=$&half fall=19
meas tran hn_s18 find v(xtha.hn) when v(xtha.trk)=$&half fall=19
let tl18 = ts18 + 2n
meas tran hp_l18 find v(xtha.hp) at=tl18
meas tran hn_l18 find v(xtha.hn) at=tl18
let acq_step_mv = (hp_s13-hn_s13-hp_s14+hn_s14)*1e3
let held_step_mv = (hp_l13-hn_l13-hp_l14+hn_l14)*1e3
let acq_rail_mv = (hp_s17-hn_s17-hp_s18+hn_s18)*1e3
let held_rail_mv = (hp_l17-hn_l17-hp_l18+hn_l18)*1e3
print acq_step_mv held_step_mv acq_rail_mv held_rail_mv

* full-scale step at 72.6 ns in the hold of edge 14, less the droop of the same interval
meas tran hp_f0 find v(xtha.hp) at=72.4n
meas tran hn_f0 find v(xtha.hn) at=72.4n
meas tran hp_f1 find v(xtha.hp) at=73.7n
meas tran hn_f1 find v(xtha.hn) at=73.7n
let feedthrough_mv = (hp_f1-hn_f1-hp_f0+hn_f0)*1e3 - droop_diff_mv*1.3
print feedthrough_mv

* Vds - Vdsat of the loop's current sources, cascode, follower and bias devices, P side at both ends of the range
meas tran xp_c find v(xtha.xp) at=38.4n
meas tran dp_c find v(xtha.dp) at=38.4n
meas tran nb_c find v(xtha.nb) at=38.4n
meas tran vcn_c find v(xtha.vcn) at=38.4n
meas tran vr_c find v(xtha.vr) at=38.4n
meas tran vdda_d find v(vdda) at=48.4n
meas tran xp_d find v(xtha.xp) at=48.4n
meas tran dp_d find v(xtha.dp) at=48.4n
meas tran nb_d find v(xtha.nb) at=48.4n
meas tran vcn_d find v(xtha.vcn) at=48.4n
meas tran vr_d find v(xtha.vr) at=48.4n
meas tran vdsat_ib_c find @m.xtha.xbp.msky130_fd_pr__pfet_01v8[vdsat] at=38.4n
meas tran vdsat_ib_d find @m.xtha.xbp.msky130_fd_pr__pfet_01v8[vdsat] at=48.4n
let ib_margin_mv = min(vdda_c-xp_c-abs(vdsat_ib_c), vdda_d-xp_d-abs(vdsat_ib_d))*1e3
meas tran vdsat_ia_c find @m.xtha.xap.msky130_fd_pr__nfet_01v8[vdsat] at=38.4n
meas tran vdsat_ia_d find @m.xtha.xap.msky130_fd_pr__nfet_01v8[vdsat] at=48.4n
let ia_margin_mv = min(dp_c-abs(vdsat_ia_c), dp_d-abs(vdsat_ia_d))*1e3
meas tran vdsat_casc_c find @m.xtha.xqp.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=38.4n
meas tran vdsat_casc_d find @m.xtha.xqp.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=48.4n
let casc_margin_mv = min(xp_c-dp_c-abs(vdsat_casc_c), xp_d-dp_d-abs(vdsat_casc_d))*1e3
meas tran vdsat_foll_c find @m.xtha.xfp.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=38.4n
meas tran vdsat_foll_d find @m.xtha.xfp.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=48.4n
let foll_margin_mv = min(op_c-dp_c-abs(vdsat_foll_c), op_d-dp_d-abs(vdsat_foll_d))*1e3
meas tran vdsat_bias1_c find @m.xtha.xb1.msky130_fd_pr__pfet_01v8[vdsat] at=38.4n
meas tran vdsat_bias1_d find @m.xtha.xb1.msky130_fd_pr__pfet_01v8[vdsat] at=48.4n
let bias1_margin_mv = min(vdda_c-nb_c-abs(vdsat_bias1_c), vdda_d-nb_d-abs(vdsat_bias1_d))*1e3
meas tran vdsat_bias3_c find @m.xtha.xb3.msky130_fd_pr__pfet_01v8[vdsat] at=38.4n
meas tran vdsat_bias3_d find @m.xtha.xb3.msky130_fd_pr__pfet_01v8[vdsat] at=48.4n
let bias3_margin_mv = min(vdda_c-vcn_c-abs(vdsat_bias3_c), vdda_d-vcn_d-abs(vdsat_bias3_d))*1e3
meas tran vdsat_bias5_c find @m.xtha.xb5.msky130_fd_pr__nfet_01v8[vdsat] at=38.4n
meas tran vdsat_bias5_d find @m.xtha.xb5.msky130_fd_pr__nfet_01v8[vdsat] at=48.4n
let bias5_margin_mv = min(vr_c-abs(vdsat_bias5_c), vr_d-abs(vdsat_bias5_d))*1e3
print ib_margin_mv ia_margin_mv casc_margin_mv foll_margin_mv bias1_margin_mv bias3_margin_mv bias5_margin_mv
.endc
.end
