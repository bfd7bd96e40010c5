.subckt lodex_cmp IP IN CK VBN_PRE Q QB VDDA VSS

* clock buffer
* CKL, SB, RB and one of Q and QB sit low through power-down, so their pull-ups are hvt
XMB1N CKB CK VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ small load on the CKG line
XMB1P CKB CK VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB2N CKL CKB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ drives tail and four resets
XMB2P CKL CKB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 1.5 times the width of a regular device for its drive

* preamp
XMPA AN IP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ W L = 24 um2 for offset, wide so its Vgs leaves the tail saturated at a 0.65 V input common mode
XMPB AP IN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMPT TAIL VBN_PRE VSS VSS sky130_fd_pr__nfet_01v8 W=33.4 L=0.5 nf=2 ad=4.84 as=9.69 pd=33.98 ps=67.96 $ 100 uA at 3 uA/um, for a Vdsat near 0.12 V at ff, 85 C
XRPA VDDA AN VSS sky130_fd_pr__res_high_po W=1.41 L=28 $ 7 k for a gain near 6, which leaves the far output near 1 V at 1.71 V
XRPB VDDA AP VSS sky130_fd_pr__res_high_po W=1.41 L=28

* strongarm latch
XMLT LT CKL VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ fast common-mode discharge
XMLA X1 AP LT VSS sky130_fd_pr__nfet_01v8 W=12 L=0.4 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ W L = 4.8 um2, about 0.4 mV at the input behind the preamp gain
XMLB X2 AN LT VSS sky130_fd_pr__nfet_01v8 W=12 L=0.4 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMNA S R X1 VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ W L = 1.8 um2 for offset, wide rather than long to keep the decision fast
XMNB R S X2 VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMQA S R VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum size, about 0.1 mV at the input
XMQB R S VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRA S CKL VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets well inside half a period
XMRB R CKL VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC X1 CKL VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD X2 CKL VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
* S and R each see one inverter, because a nand input loads them differently with the latch state
XMUA1N SB S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on S
XMUA1P SB S VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMUA2N S2 SB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUA2P S2 SB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUB1N RB R VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMUB1P RB R VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMUB2N R2 RB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB2P R2 RB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* set-reset latch, S low sets Q
XMSN1 Q S2 SN1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a gate of the encoder
XMSN2 SN1 QB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP1 Q S2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP2 Q QB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN1 QB R2 RN1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN2 RN1 Q VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRP1 QB R2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRP2 QB Q VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire, estimated
CWA AN VSS 10f
CWB AP VSS 10f
CWS S VSS 3f
CWR R VSS 3f
CWK CKL VSS 5f
.ends lodex_cmp
