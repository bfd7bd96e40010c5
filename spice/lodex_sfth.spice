.subckt lodex_sfth IP IN CKD VBN_SFTH OP ON VDDA VSS

* track delay
* long, weak inverters hold the return to track about 0.3 ns (ff) past the CKD rise
XMD1N D1 CKD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD1P D1 CKD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2N D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2P D2 D1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold and track phases
* HOLD rises one nand after CKD falls and falls only after the delay, which makes hold prompt and track late
XMN1 HOLD CKD NA VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four switch gates
XMN2 NA D2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 HOLD CKD VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 HOLD D2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTN TRACK HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four switch gates
XMTP TRACK HOLD VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p side
* the input sits near 1.4 V, so the input switch is a pmos alone
* the gate pull is a pmos because an nmos there stops conducting as the hold node rises and lets the gate bootstrap
XMSP GP HOLD IP VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate settles within the track window
XMFP VDDA GP OP OP sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=2 ad=2.90 as=5.80 pd=20.58 ps=41.16 $ deep n-well, low Vgs keeps hold nodes above 0.7 V
XMHP GP TRACK OP VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cuts the follower off within 0.1 ns
XMEP OP TRACK CSP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 10 mV at 60 uA
XMCP CSP VBN_SFTH DGP VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.80 as=5.80 pd=40.58 ps=40.58 $ 60 uA at 3 uA/um
XRCP DGP VSS VSS sky130_fd_pr__res_high_po W=1.41 L=4.2 $ 1.25 k
XCHP OP VSS sky130_fd_pr__cap_mim_m3_1 W=5.1 L=5.1 $ 52 fF
DJP OP VDDA lodex_pw2dn area=50 pj=30 $ isolated p-well of the follower on its deep n-well, 23 to 27 fF

* n side
XMSN GN HOLD IN VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFN VDDA GN ON ON sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=2 ad=2.90 as=5.80 pd=20.58 ps=41.16
XMHN GN TRACK ON VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMEN ON TRACK CSN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN CSN VBN_SFTH DGN VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.80 as=5.80 pd=40.58 ps=40.58
XRCN DGN VSS VSS sky130_fd_pr__res_high_po W=1.41 L=4.2
XCHN ON VSS sky130_fd_pr__cap_mim_m3_1 W=5.1 L=5.1
DJN ON VDDA lodex_pw2dn area=50 pj=30

* p-well to deep n-well junction
* The kit's own subcircuit for this junction gives its series resistance as about 20 pOhm at these areas, which
* makes the matrix singular in ngspice, so its junction parameters are used here without the series resistance.
.model lodex_pw2dn d level=3 tlevc=1 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348 cta=0.0016157 ctp=0.0008 tpb=0.0025003
+ tphp=0.001675 js=1.4693e-017 jsw=7.41e-018 n=1.0791

* wire, estimated
CWGP GP VSS 3f
CWGN GN VSS 3f
CWOP OP VSS 5f
CWON ON VSS 5f
CWH HOLD VSS 3f
CWT TRACK VSS 3f
.ends lodex_sfth
