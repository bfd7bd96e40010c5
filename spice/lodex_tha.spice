* lodex front track-and-hold

.subckt lodex_tha INP INN CKG CKD PD VBP_THA OP ON VDDA VSS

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

* samplers
* (50 ohm + Ron) x C of the hold node is 53 ps at ss, 85 C, top of the range, against 75 ps
XSP1 INP TRK HP VSS sky130_fd_pr__nfet_01v8_lvt W=44 L=0.15 nf=4 ad=12.76 as=12.76 pd=90.32 ps=90.32 $ Ron about 50 ohm at 0.625 V, ss, 85 C
XSP2 INP TRKB HP VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries a rail input near VDDA
XSN1 INN TRK HN VSS sky130_fd_pr__nfet_01v8_lvt W=44 L=0.15 nf=4 ad=12.76 as=12.76 pd=90.32 ps=90.32
XSN2 INN TRKB HN VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hold side dummies
* The nfet dummies are sized for the signal-dependent part of the switch charge, which sets the held gain, not
* for the pedestal. At 18 um the pedestal was near zero but the held gain lay 0.8 % (ss, -20 C) to 3 % (ff, 85 C)
* below the tracking gain, and at 8 um 0.5 to 2 % above it. 12 um splits the spread over the corners, and the
* common-mode pedestal of about -40 mV only moves the ladder's common mode.
XSP3 HP TRKB HP VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XSP4 HP TRK HP VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN3 HN TRKB HN VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XSN4 HN TRK HN VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold capacitors
XCP HP VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12 $ 0.33 pF; with the rest of the node, kT/C is 0.1 mV rms a side at 85 C
XCN HN VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12

* gate drag cancellation
* A top still moving when the sample is taken moves its hold node through the follower gate (about 40 fF) once the
* loop settles. Coupling each hold node to the opposite top with about the same capacitance cancels the differential part.
XXP HP ON sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 $ 50 fF
XXN HN OP sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5

* followers
* The loop holds the follower current at Ia - Ib, so Vsg stays put and the gain is set by the follower's own
* output conductance (0.80 at tt).
XFP DP HP OP OP sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 0.3 mA; a small gate keeps the drag low
XFN DN HN ON ON sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* folded cascode into the loop node
XAP DP NB VSS VSS sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=20 ad=58.0 as=58.0 pd=411.6 ps=411.6 $ Ia 1.0 mA; wide for its Vdsat at ff, 85 C, where DP sits lowest
XAN DN NB VSS VSS sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=20 ad=58.0 as=58.0 pd=411.6 ps=411.6
XQP XP VCN DP VSS sky130_fd_pr__nfet_01v8_lvt W=44 L=0.15 nf=4 ad=12.76 as=12.76 pd=90.32 ps=90.32 $ wide for its Vdsat at ss, -20 C, where XP sits lowest
XQN XN VCN DN VSS sky130_fd_pr__nfet_01v8_lvt W=44 L=0.15 nf=4 ad=12.76 as=12.76 pd=90.32 ps=90.32
XBP XP VBP_THA VDDA VDDA sky130_fd_pr__pfet_01v8 W=168 L=0.35 nf=14 ad=48.72 as=48.72 pd=344.12 ps=344.12 $ Ib 0.75 mA; slews XP up to cut the pull-up when a top must fall
XBN XN VBP_THA VDDA VDDA sky130_fd_pr__pfet_01v8 W=168 L=0.35 nf=14 ad=48.72 as=48.72 pd=344.12 ps=344.12

* loop node load
* 1.2 kohm to a replica of the pull-up gate voltage sets the loop gain to 8 to 18 with 64 to 78 degrees of phase
* margin over the corners, and lets XP fall about 0.3 V, 1.2 kohm x (Ia - Ib), when the follower cuts off.
* The n-well under them is tied to VDDA: with the body on VSS, KLU failed at the first time point of tha_block.
XRP XP VR VDDA sky130_fd_pr__res_high_po W=1.41 L=4
XRN XN VR VDDA sky130_fd_pr__res_high_po W=1.41 L=4

* pull-ups, class AB through the loop
XIP OP XP VDDA VDDA sky130_fd_pr__pfet_01v8 W=340 L=0.15 nf=20 ad=98.6 as=98.6 pd=691.6 ps=691.6 $ 2.5 mA at rest; wide so that XP leaves the cascode its Vds at ss, -20 C
XIN ON XN VDDA VDDA sky130_fd_pr__pfet_01v8 W=340 L=0.15 nf=20 ad=98.6 as=98.6 pd=691.6 ps=691.6

* pull-downs, class AB through a coupling capacitor from the loop node
* GP rests at the VG mirror (0.1 to 0.25 mA) and follows XP up when the top must fall; the 3 kohm restores it in
* about 0.5 ns.
XGP OP GP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XGN ON GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XKP XP GP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ 0.12 pF, about twice the gate it drives
XKN XN GN sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XRGP GP VG VDDA sky130_fd_pr__res_high_po W=1.41 L=12
XRGN GN VG VDDA sky130_fd_pr__res_high_po W=1.41 L=12

* bias, mirrored from VBP_THA (100 uA per 24 um)
XB1 NB VBP_THA VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 50 uA
XB2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1/20 of XAP
XB3 VCN VBP_THA VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 25 uA
XB4 VCN VCN VA VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a third of the cascode density, so DP sits below VA
XB9 VSS VSS VA VA sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ follower Vsg less about 0.12 V at 1/20 of its density
XB5 VR NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 uA
XB6 VR VR VDDA VDDA sky130_fd_pr__pfet_01v8 W=7.0 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ XIP current density
XB7 VG VBP_THA VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.4 L=0.35 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 10 uA
XB8 VG VG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/10 of XGP
XCR VR VDDA sky130_fd_pr__cap_mim_m3_1 W=15 L=15 $ holds VR against the common-mode current of both loop resistors

* wake boost timer
* BOOST is high through power-down and for about 11 ns after PD falls (ss, -20 C), long enough to cover the
* fall of the loop nodes from VDDA. Held high in power-down, it keeps every boost node on a clamped node.
* The pull-ups that sit off through power-down are hvt.
XTP RAMP_FEED PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTR RAMP_FEED RAMP VSS sky130_fd_pr__res_high_po W=0.69 L=50 $ 23 kohm
XTC VSS RAMP VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF once inverted
XTN RAMP PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4P RAMP_B RAMP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4N RAMP_B RAMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT5P RAMP_D RAMP_B VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT5N RAMP_D RAMP_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW3P BOOST RAMP_D VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW3N BOOST RAMP_D VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW4P BOOSTB BOOST VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XW4N BOOSTB BOOST VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wake boost of the bias
* While BOOST is high every bias branch gets a scaled copy of itself, source and diode at the same current
* density, so each node charges its load several times faster and already sits at its final level when the
* copies are switched out. Each switch is on the drain side, where its drop does not move the density.
XB1B NBP VBP_THA VDDA VDDA sky130_fd_pr__pfet_01v8 W=108 L=0.35 nf=9 ad=31.32 as=31.32 pd=222.2 ps=222.2 $ 9 x XB1
XS1 NB BOOSTB NBP VDDA sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XB2B NBN NB VSS VSS sky130_fd_pr__nfet_01v8 W=90 L=0.5 nf=9 ad=26.1 as=26.1 pd=185.2 ps=185.2
XS2 NB BOOST NBN VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB3B VCNP VBP_THA VDDA VDDA sky130_fd_pr__pfet_01v8 W=24 L=0.35 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ 4 x XB3
XS3 VCN BOOSTB VCNP VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB4B VCNN VCN VAB VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XS4 VCN BOOST VCNN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB9B VSS VSS VAB VAB sky130_fd_pr__pfet_01v8_lvt W=160 L=0.35 nf=16 ad=46.4 as=46.4 pd=329.3 ps=329.3
XB5B VRN NB VSS VSS sky130_fd_pr__nfet_01v8 W=90 L=0.5 nf=9 ad=26.1 as=26.1 pd=185.2 ps=185.2 $ 9 x XB5
XS5 VR BOOST VRN VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XB6B VRP VR VDDA VDDA sky130_fd_pr__pfet_01v8 W=63 L=0.15 nf=9 ad=18.27 as=18.27 pd=128.6 ps=128.6
XS6 VR BOOSTB VRP VDDA sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XB7B VGP VBP_THA VDDA VDDA sky130_fd_pr__pfet_01v8 W=45.6 L=0.35 nf=4 ad=13.22 as=13.22 pd=93.84 ps=93.84 $ 19 x XB7
XS7 VG BOOSTB VGP VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB8B VGN VG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=76 L=0.15 nf=8 ad=22.04 as=22.04 pd=156.6 ps=156.6
XS8 VG BOOST VGN VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down clamps
* VBP_THA at VDDA cuts every pull-up of the bias and the loop, and the clamps hold the nodes those pull-ups fed.
* DP and DN go to VDDA rather than VSS: the follower then lifts each top to VDDA, so XIP and XIN see no drain
* voltage. With DP on VSS the tops sat near 0.45 V and XIP and XIN leaked 3.5 uA each at ff, 85 C.
XPDP PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKNB NB PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKCN VCN PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKVA VA PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKVB VAB PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKVG VG PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKVR VR PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKXP XP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKXN XN PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKDP DP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKDN DN PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire, estimated
CWHP HP VSS 5f
CWHN HN VSS 5f
CWOP OP VSS 50f
CWON ON VSS 50f
CWB VBP_THA VSS 20f

.ends
