lodex_bias block bench
.include ../clock.spice

* supplies, the reference and the clock source have their own
VDDA vdda 0 {vdd}
VDDT vddt 0 {vdd}
VAUX vaux 0 1.8

* IREF as V/R on a res_high_po, mirrored by PMOS into the pin
VSET vset 0 0.4
ESET rg 0 vset rs 200
XRN rd rg rs 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRR rs 0 0 sky130_fd_pr__res_high_po W=1.41 L=84
XRP1 rd rd vaux vaux sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRP2 irm rd vaux vaux sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
VIREF irm iref 0

* clock and power-down, 100 ps edges through inverters on the auxiliary supply
VCK ck0 0 pulse(0 1.8 {tclk} {tedge} {tedge} {duty*tper-tedge} {tper})
XCK1P ck1 ck0 vaux vaux sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCK1N ck1 ck0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCK2P clk ck1 vaux vaux sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCK2N clk ck1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VPD pd 0 pwl(0 0 60n 0 60.1n {vdd} 160n {vdd} 160.1n 0)

XDUT clk pd iref ckg ckgb ckd vbp vbnlad vbnfold vbnsfth vbnpre vdda 0 lodex_bias

* clock loads besides the front track-and-hold
CCKG ckg 0 0.55p
CCKGB ckgb 0 0.3p
CCKD ckd 0 0.3p $ fifteen sfth and the wire

* one sfth as built for its HOLD, on the front end's supply, its source off so that it leaves VBN_SFTH alone
VSFI sfi 0 1.4
XSF sfi sfi ckd 0 sfo sfon vddt 0 lodex_sfth

* front end on VBP_THA and VBN_LAD, input at mid-scale
VINP sp 0 0.4
VINN sn 0 0.4
RSP sp inp 50
RSN sn inn 50
XTHA inp inn ckg ckd pd vbp op on vddt 0 lodex_tha
XLAD op on vbnlad P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 P26 P27 P28 P29 P30 P31 P32 P33 P34 P35 P36 P37 P38 P39 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31 N32 N33 N34 N35 N36 N37 N38 N39 0 lodex_ladder
CLOADP P39 0 1.5p
CLOADN N39 0 1.5p

* follower source replica at 1/33 scale on its own supply, for the VBP_THA current
VDDR vddr 0 {vdd}
VDTHA dtha 0 1.0
XTHAM dtha vbp vddr vddr sky130_fd_pr__pfet_01v8 W=24 L=0.35 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16

* ladder sink replica at 1/10 scale, for the current
VDLAD dlad 0 0.65
XLADM dlad vbnlad 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* line loads, transistor stand-ins for the consumers
VDFOLD dfold 0 1.4
XFOLD0 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD1 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD2 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD3 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD4 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD5 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD6 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD7 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD8 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD9 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD10 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD11 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD12 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD13 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD14 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD15 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD16 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD17 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD18 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD19 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD20 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD21 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD22 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD23 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD24 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD25 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD26 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD27 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD28 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD29 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD30 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD31 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD32 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD33 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD34 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD35 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD36 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD37 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD38 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLD39 dfold vbnfold sfold 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XFOLDR0 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR1 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR2 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR3 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR4 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR5 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR6 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR7 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR8 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR9 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR10 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR11 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR12 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR13 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR14 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR15 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR16 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR17 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR18 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR19 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR20 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR21 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR22 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR23 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR24 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR25 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR26 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR27 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR28 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR29 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR30 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR31 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR32 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR33 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR34 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR35 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR36 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR37 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR38 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
XFOLDR39 sfold 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
VDSFTH dsfth 0 0.8
XSFTH0 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH1 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH2 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH3 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH4 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH5 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH6 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH7 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH8 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH9 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH10 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH11 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH12 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH13 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH14 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH15 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH16 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH17 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH18 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH19 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH20 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH21 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH22 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH23 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH24 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH25 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH26 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH27 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH28 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH29 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH30 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTH31 dsfth vbnsfth ssfth 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSFTHR0 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR1 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR2 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR3 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR4 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR5 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR6 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR7 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR8 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR9 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR10 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR11 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR12 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR13 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR14 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR15 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR16 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR17 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR18 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR19 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR20 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR21 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR22 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR23 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR24 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR25 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR26 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR27 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR28 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR29 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR30 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
XSFTHR31 ssfth 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.2
VDPRE dpre 0 0.3
XPRE0 dpre vbnpre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
XPRE1 dpre vbnpre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
XPRE2 dpre vbnpre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
XPRE3 dpre vbnpre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
XPRE4 dpre vbnpre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
XPRE5 dpre vbnpre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
XPRE6 dpre vbnpre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
XPRE7 dpre vbnpre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
XPRE8 dpre vbnpre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
XPRE9 dpre vbnpre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
XPRE10 dpre vbnpre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
XPRE11 dpre vbnpre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
XPRE12 dpre vbnpre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
XPRE13 dpre vbnpre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
XPRE14 dpre vbnpre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
XPRE15 dpre vbnpre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
XPRE16 dpre vbnpre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
XPRE17 dpre vbnpre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
XPRE18 dpre vbnpre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
XPRE19 dpre vbnpre 0 0 sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96
* wire, estimated
CWFOLD vbnfold 0 0.5p
CWSFTH vbnsfth 0 0.5p
CWPRE vbnpre 0 0.3p

.control
save vdda ckg ckd xsf.hold xtha.trk vbp vbnlad vbnfold vbnsfth vbnpre xdut.boost i(vdda) i(viref) i(vdlad) i(vdfold) i(vdsfth) i(vdpre) i(vdtha)
tran 20p 300n

* active levels
meas tran vbp_tha_v find v(vbp) at=55n
meas tran vbn_lad_v find v(vbnlad) at=55n
meas tran vbn_fold_v find v(vbnfold) at=55n
meas tran vbn_sfth_v find v(vbnsfth) at=55n
meas tran vbn_pre_v find v(vbnpre) at=55n
meas tran ilad avg i(vdlad) from=50n to=60n
meas tran ifold avg i(vdfold) from=50n to=60n
meas tran isfth avg i(vdsfth) from=50n to=60n
meas tran ipre avg i(vdpre) from=50n to=60n
meas tran iref_on avg i(viref) from=50n to=60n
let pdd = -v(vdda)*i(vdda)
meas tran pdd_on avg pdd from=50n to=60n
let ladder_ma = -ilad*10*1e3
let fold_unit_ua = -ifold*1e6/40
let sfth_unit_ua = -isfth*1e6/32
let pre_unit_ua = -ipre*1e6/20
let iref_ua = iref_on*1e6
let bias_mw = pdd_on*1e3
print ladder_ma fold_unit_ua sfth_unit_ua pre_unit_ua iref_ua bias_mw

* delayed clock at one edge, then the sfth hold and the front end's track window around it
let half = v(vdda)[0] / 2
meas tran tckg_rise when v(ckg)=$&half rise=6
meas tran tckd_rise when v(ckd)=$&half rise=6
meas tran tckg_fall when v(ckg)=$&half fall=6
meas tran tckd_fall when v(ckd)=$&half fall=6
meas tran tckg_next when v(ckg)=$&half rise=7
meas tran tsfth_hold when v(xsf.hold)=$&half rise=1 td=$&tckg_rise
meas tran tsfth_track when v(xsf.hold)=$&half fall=1 td=$&tckg_next
meas tran ttha_track when v(xtha.trk)=$&half rise=1 td=$&tckg_rise
let delta_rise_ns = (tckd_rise-tckg_rise)*1e9
let delta_fall_ns = (tckd_fall-tckg_fall)*1e9
let hold_to_latch_ns = (tckg_next-tsfth_hold)*1e9
let sfth_track_lag_ns = (tsfth_track-tckg_next)*1e9
let tha_after_hold_ns = (ttha_track-tsfth_hold)*1e9
let tha_track_ns = (tckg_next-ttha_track)*1e9
print delta_rise_ns delta_fall_ns hold_to_latch_ns sfth_track_lag_ns tha_after_hold_ns tha_track_ns

* power-down current, 50 ns after PD rises
meas tran idd_pd avg i(vdda) from=110n to=160n
meas tran iref_pd avg i(viref) from=110n to=160n
let pd_idd_ua = -idd_pd*1e6
let pd_iref_ua = iref_pd*1e6
meas tran ckd_pd_v max v(ckd) from=70n to=160n
print pd_idd_ua pd_iref_ua ckd_pd_v

* wake, last time each current is more than 2 % from its final value
meas tran ilad_fin avg i(vdlad) from=290n to=300n
meas tran ifold_fin avg i(vdfold) from=290n to=300n
meas tran isfth_fin avg i(vdsfth) from=290n to=300n
meas tran ipre_fin avg i(vdpre) from=290n to=300n
meas tran itha_fin avg i(vdtha) from=290n to=300n
let elad = abs(i(vdlad)/ilad_fin - 1)
let efold = abs(i(vdfold)/ifold_fin - 1)
let esfth = abs(i(vdsfth)/isfth_fin - 1)
let epre = abs(i(vdpre)/ipre_fin - 1)
let etha = abs(i(vdtha)/itha_fin - 1)
meas tran tlad when elad=0.02 cross=last
meas tran tfold when efold=0.02 cross=last
meas tran tsfth when esfth=0.02 cross=last
meas tran tpre when epre=0.02 cross=last
meas tran ttha when etha=0.02 cross=last
meas tran tboost when v(xdut.boost)=0.9 fall=last
let wake_lad_ns = (tlad-160.05e-9)*1e9
let wake_fold_ns = (tfold-160.05e-9)*1e9
let wake_sfth_ns = (tsfth-160.05e-9)*1e9
let wake_pre_ns = (tpre-160.05e-9)*1e9
let wake_tha_ns = (ttha-160.05e-9)*1e9
let boost_ns = (tboost-160.05e-9)*1e9
print wake_tha_ns wake_lad_ns wake_fold_ns wake_sfth_ns wake_pre_ns boost_ns
.endc
.end
