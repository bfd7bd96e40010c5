* lodex bias and clock gating

.subckt lodex_bias CLK PD IREF CKG CKGB VBP_THA VBN_LAD VBN_FOLD VBN_SFTH VBN_PRE VDDA VSS

* power-down levels
XPD1P PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD1N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD2P PDI PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD2N PDI PDB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock gating, CKG = CLK and not PD, CKGB = not CLK and not PD
* CKG has one gate more than CKGB, so it lags by about one gate delay
* CLK is gated in its first gate, so nothing on VDDA toggles in power-down
XC0P CLKB CLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1P CLKB PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC0N CLKB CLK C0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1N C0 PDB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XG1P G1 PDI VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG2P GN CLKB G1 VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG1N GN CLKB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG2N GN PDI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3P GD GN VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XG3N GD GN VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG4P CKG GD VDDA VDDA sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64 $ 0.6 pF in about 100 ps
XG4N CKG GD VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32

XB1P B1 PDI VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB2P BN CLK B1 VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB1N BN CLK VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2N BN PDI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3P BD BN VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB3N BD BN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB4P CKGB BD VDDA VDDA sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ 0.3 pF in about 100 ps
XB4N CKGB BD VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16

* reference input, opened in power-down
XSW IREF PDB NM VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0 NM NM VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA, small to wake fast
XM1 PM NM VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 60 uA
XM2 VBP_THA NM VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 uA
XPM0 PM PM VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* line currents
XPLAD VBN_LAD PM VDDA VDDA sky130_fd_pr__pfet_01v8 W=27.5 L=0.35 nf=2 ad=7.98 as=7.98 pd=56.16 ps=56.16 $ 150 uA
XPFLD VBN_FOLD PM VDDA VDDA sky130_fd_pr__pfet_01v8 W=41 L=0.35 nf=3 ad=11.89 as=11.89 pd=83.74 ps=83.74 $ 225 uA
XPSFT VBN_SFTH PM VDDA VDDA sky130_fd_pr__pfet_01v8 W=22 L=0.35 nf=2 ad=6.38 as=6.38 pd=45.16 ps=45.16 $ 120 uA
XPPRE VBN_PRE PM VDDA VDDA sky130_fd_pr__pfet_01v8 W=11.6 L=0.35 nf=1 ad=3.36 as=3.36 pd=23.78 ps=23.78 $ 60 uA

* line diodes
XDLAD VBN_LAD VBN_LAD VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=0.5 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16 $ ladder sink density, 5 uA/um

XDF1 VBN_FOLD VBN_FOLD SF1 VSS sky130_fd_pr__nfet_01v8 W=25 L=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ three folder tail units
XDF2 VBN_FOLD VBN_FOLD SF2 VSS sky130_fd_pr__nfet_01v8 W=25 L=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XDF3 VBN_FOLD VBN_FOLD SF3 VSS sky130_fd_pr__nfet_01v8 W=25 L=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRF1 SF1 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=3.2 $ 1.0 kohm
XRF2 SF2 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=3.2
XRF3 SF3 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=3.2

XDS1 VBN_SFTH VBN_SFTH SS1 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two sfth source units
XDS2 VBN_SFTH VBN_SFTH SS2 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRS1 SS1 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=4.1 $ 1.25 kohm
XRS2 SS2 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=4.1

XDP1 VBN_PRE VBN_PRE VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 6 uA/um

XDTHA VBP_THA VBP_THA VDDA VDDA sky130_fd_pr__pfet_01v8 W=24 L=0.35 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ 1/25 of a follower source

* power-down clamps
XKNM NM PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKPM PM PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKTHA VBP_THA PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKLAD VBN_LAD PDI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKFLD VBN_FOLD PDI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKSFT VBN_SFTH PDI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKPRE VBN_PRE PDI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire, estimated
CWCKG CKG VSS 30f
CWCKGB CKGB VSS 20f
CWNM NM VSS 10f
CWPM PM VSS 20f
CWTHA VBP_THA VSS 50f
CWLAD VBN_LAD VSS 50f
CWFLD VBN_FOLD VSS 200f
CWSFT VBN_SFTH VSS 200f
CWPRE VBN_PRE VSS 100f

.ends
