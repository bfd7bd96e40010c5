* lodex front track-and-hold

.subckt lodex_tha INP INN CKG CKD VBP_THA OP ON VDDA VSS

* track-return delay
* The return to track waits for CKD to fall, so the sfth has held before the tops move. The chain puts it at least
* 0.15 ns after the sfth's HOLD, and its trim is an RC with gate load, which spreads less than a gate chain and
* so keeps the track window at ss and 55 % duty. The sample edge keeps a single gate from CKG.
XD1P D1 CKD VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1N D1 CKD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDR D1 D1R VSS sky130_fd_pr__res_high_po W=0.69 L=2
XDCN VSS D1R VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay trim
XDCP VDDA D1R VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2P CKDD D1R VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2N CKDD D1R VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track = not (CKG or CKDD)
XT1P T1 CKDD VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XT2P TRK CKG T1 VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XT1N TRK CKG VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ prompt sample edge
XT2N TRK CKDD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3P TRKB TRK VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT3N TRKB TRK VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
CTRK TRK VSS 20f $ wire, estimated
CTRKB TRKB VSS 20f $ wire, estimated

* samplers, hold side dummies at half width
* (50 ohm + Ron) x Chold under 0.1 ns needs Ron below about 200 ohm at ss, top of range
XSP1 INP TRK HP VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XSP2 INP TRKB HP VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ little use at these levels
XSP3 HP TRKB HP VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSP4 HP TRK HP VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN1 INN TRK HN VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XSN2 INN TRKB HN VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSN3 HN TRKB HN VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSN4 HN TRK HN VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold capacitors, 0.3 pF
XCP HP VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCN HN VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12

* cross-coupled caps cancel the follower gate coupling differentially
XCXP HP ON sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCXN HN OP sky130_fd_pr__cap_mim_m3_1 W=12 L=12

* followers
XFP VSS HP OP OP sky130_fd_pr__pfet_01v8_lvt W=200 L=0.35 nf=20 ad=58 as=58 pd=411.6 ps=411.6 $ Vsg near 0.7 V at ss cold
XFN VSS HN ON ON sky130_fd_pr__pfet_01v8_lvt W=200 L=0.35 nf=20 ad=58 as=58 pd=411.6 ps=411.6

* follower sources
XIP OP VBP_THA VDDA VDDA sky130_fd_pr__pfet_01v8 W=792 L=0.35 nf=48 ad=229.68 as=229.68 pd=1611.84 ps=1611.84 $ 3.3 mA, 2.0 mA of it down the ladder
XIN ON VBP_THA VDDA VDDA sky130_fd_pr__pfet_01v8 W=792 L=0.35 nf=48 ad=229.68 as=229.68 pd=1611.84 ps=1611.84

* wire, estimated
CWHP HP VSS 5f
CWHN HN VSS 5f
CWOP OP VSS 50f
CWON ON VSS 50f
CWB VBP_THA VSS 20f

.ends
