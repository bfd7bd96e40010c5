* lodex bias and clock gating

.subckt lodex_bias CLK PD IREF CKG CKGB CKD VBP_THA VBN_LAD VBN_FOLD VBN_SFTH VBN_PRE VDDA VSS

* power-down levels
XPD1P PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD1N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD2P PDI PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD2N PDI PDB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock gating, CKG = CLK and not PD, CKGB = not CLK and not PD
* CKG has one gate more than CKGB, so it lags by about one gate delay
* CLK is gated in its first gate, so nothing on VDDA toggles in power-down
* the CKG, CKGB and BOOST pull-ups are hvt, because all three outputs sit low through power-down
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
XG4P CKG GD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=64 L=0.15 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64 $ 0.6 pF in about 100 ps
XG4N CKG GD VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32

XB1P B1 PDI VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB2P BN CLK B1 VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB1N BN CLK VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2N BN PDI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3P BD BN VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB3N BD BN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB4P CKGB BD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=32 L=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ 0.3 pF in about 100 ps
XB4N CKGB BD VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16

* delayed clock, CKD = CKG about 1 ns late, low in power-down
* The RC nodes are loaded with gate capacitance rather than MIM: at ss the thicker oxide takes back part of the
* slower drive and the resistor's rise at -20 C, so the delay spreads about 1.25 : 1 (ss to tt) against 1.4 : 1 with MIM.
XE1P DL1 CKG VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1N DL1 CKG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XER1 DL1 DR1 VSS sky130_fd_pr__res_high_po W=0.69 L=6 $ about 3 kohm
XEC1N VSS DR1 VSS VSS sky130_fd_pr__nfet_01v8 W=2.1 L=2 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ delay trim
XEC1P VDDA DR1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.1 L=2 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78
XE2P DL2 DR1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE2N DL2 DR1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XER2 DL2 DR2 VSS sky130_fd_pr__res_high_po W=0.69 L=6
XEC2N VSS DR2 VSS VSS sky130_fd_pr__nfet_01v8 W=2.1 L=2 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78
XEC2P VDDA DR2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.1 L=2 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78
XE3P DL3 DR2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, slow input
XE3N DL3 DR2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XE4P DL4 DL3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XE4N DL4 DL3 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XE5P DL5 DL4 VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE5N DL5 DL4 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CKD = not (DL5 or PD)
* gated at the driver itself, because whatever CKD clocks would otherwise be left in its CKD-high phase in power-down
XE6P DP1 PDI VDDA VDDA sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64 $ 0.35 pF in about 100 ps
XE7P CKD DL5 DP1 VDDA sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
XE6N CKD DL5 VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XE7N CKD PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference input, opened in power-down
* lvt so that the switch still conducts IREF at ss, -20 C; a regular device cut off there and left the pin near 1.65 V
XSW IREF PDB NM VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0 NM NM VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA, small to wake fast
XM1 PM NM VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 60 uA
XM2 VBP_THA NM VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 uA
XPM0 PM PM VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* line currents
XPLAD VBN_LAD PM VDDA VDDA sky130_fd_pr__pfet_01v8 W=27.5 L=0.35 nf=2 ad=7.98 as=7.98 pd=56.16 ps=56.16 $ 150 uA
XPFLD VBN_FOLD PM VDDA VDDA sky130_fd_pr__pfet_01v8 W=41 L=0.35 nf=3 ad=11.89 as=11.89 pd=83.74 ps=83.74 $ 225 uA
XPSFT VBN_SFTH PM VDDA VDDA sky130_fd_pr__pfet_01v8 W=33 L=0.35 nf=3 ad=9.57 as=9.57 pd=67.74 ps=67.74 $ 180 uA
XPPRE VBN_PRE PM VDDA VDDA sky130_fd_pr__pfet_01v8 W=11.6 L=0.35 nf=1 ad=3.36 as=3.36 pd=23.78 ps=23.78 $ 60 uA

* line diodes
XDLAD VBN_LAD VBN_LAD VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=0.5 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16 $ ladder sink density, 5 uA/um

XDF1 VBN_FOLD VBN_FOLD SF1 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16 $ three folder tail units, the same device and resistor as a tail
XDF2 VBN_FOLD VBN_FOLD SF2 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XDF3 VBN_FOLD VBN_FOLD SF3 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRF1 SF1 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1 $ 0.5 kohm
XRF2 SF2 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XRF3 SF3 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1

XDS1 VBN_SFTH VBN_SFTH SS1 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ three sfth source units, the third for the settling time after a boost
XDS2 VBN_SFTH VBN_SFTH SS2 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRS1 SS1 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=4.2 $ 1.25 kohm
XRS2 SS2 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=4.2
XDS3 VBN_SFTH VBN_SFTH SS3 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRS3 SS3 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=4.2

XDP1 VBN_PRE VBN_PRE VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 3 uA/um

XDTHA VBP_THA VBP_THA VDDA VDDA sky130_fd_pr__pfet_01v8 W=24 L=0.35 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ 1/33 of a follower source

* power-down clamps
XKNM NM PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKPM PM PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKTHA VBP_THA PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKLAD VBN_LAD PDI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKFLD VBN_FOLD PDI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKSFT VBN_SFTH PDI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKPRE VBN_PRE PDI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wake boost timer
* The ramp capacitor is a gate, because its oxide corner partly offsets the resistor corner.
* BOOST is high for about 7 ns after PD falls (8 ns at ss, -20 C, 9.5 ns at ss, 85 C).
XTP RAMP_FEED PDI VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTR RAMP_FEED RAMP VSS sky130_fd_pr__res_high_po W=0.69 L=33 $ 15 kohm
XTC VSS RAMP VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF once inverted
XTN RAMP PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1P RAMP_B RAMP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1N RAMP_B RAMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT2P RAMP_D RAMP_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2N RAMP_D RAMP_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost = not (PD or RAMP_D)
XW1P WAKE_1 PDI VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW2P WAKE RAMP_D WAKE_1 VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW1N WAKE PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW2N WAKE RAMP_D VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW3P WAKE_B WAKE VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XW3N WAKE_B WAKE VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW4P BOOST WAKE_B VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=20 L=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XW4N BOOST WAKE_B VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XW5P BOOSTB BOOST VDDA VDDA sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XW5N BOOSTB BOOST VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* boost cells
* Each cell is a scaled copy of its line's diode, fed from VDDA through a resistor and joined to the line by a pass switch while BOOST is high.
* The cell node settles near the line value, so the switch carries almost no current when it opens, and the half-size dummy takes back its channel charge.
* The resistor currents run 10 to 25% low at 1.71 V and up to 2% high at 1.89 V, and the line's own diode removes that error after the boost.
* The VBN_FOLD feed is the exception. The folder tail gates load that line with about 11 pF, which its three diodes settle
* slowly, so its resistor is centred between the supply ends instead (9% low at 1.71 V and -20 C, 19% high at 1.89 V and 85 C).
* Top switches are hvt to keep power-down leakage down.

* VBN_FOLD
XBFS FEED_FOLD BOOSTB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=80 L=0.15 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3
XBFR FEED_FOLD CELL_FOLD VSS sky130_fd_pr__res_high_po W=5.73 L=10 $ 0.64 kohm
XBFD0 CELL_FOLD CELL_FOLD DEG_FOLD0 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16 $ six times the line diode
XBFG0 DEG_FOLD0 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XBFD1 CELL_FOLD CELL_FOLD DEG_FOLD1 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XBFG1 DEG_FOLD1 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XBFD2 CELL_FOLD CELL_FOLD DEG_FOLD2 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XBFG2 DEG_FOLD2 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XBFD3 CELL_FOLD CELL_FOLD DEG_FOLD3 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XBFG3 DEG_FOLD3 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XBFD4 CELL_FOLD CELL_FOLD DEG_FOLD4 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XBFG4 DEG_FOLD4 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XBFD5 CELL_FOLD CELL_FOLD DEG_FOLD5 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XBFG5 DEG_FOLD5 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XBFD6 CELL_FOLD CELL_FOLD DEG_FOLD6 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XBFG6 DEG_FOLD6 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XBFD7 CELL_FOLD CELL_FOLD DEG_FOLD7 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XBFG7 DEG_FOLD7 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XBFD8 CELL_FOLD CELL_FOLD DEG_FOLD8 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XBFG8 DEG_FOLD8 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XBFD9 CELL_FOLD CELL_FOLD DEG_FOLD9 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XBFG9 DEG_FOLD9 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XBFD10 CELL_FOLD CELL_FOLD DEG_FOLD10 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XBFG10 DEG_FOLD10 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XBFD11 CELL_FOLD CELL_FOLD DEG_FOLD11 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XBFG11 DEG_FOLD11 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XBFD12 CELL_FOLD CELL_FOLD DEG_FOLD12 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XBFG12 DEG_FOLD12 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XBFD13 CELL_FOLD CELL_FOLD DEG_FOLD13 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XBFG13 DEG_FOLD13 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XBFD14 CELL_FOLD CELL_FOLD DEG_FOLD14 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XBFG14 DEG_FOLD14 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XBFD15 CELL_FOLD CELL_FOLD DEG_FOLD15 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XBFG15 DEG_FOLD15 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XBFD16 CELL_FOLD CELL_FOLD DEG_FOLD16 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XBFG16 DEG_FOLD16 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XBFD17 CELL_FOLD CELL_FOLD DEG_FOLD17 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XBFG17 DEG_FOLD17 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XBFP VBN_FOLD BOOST CELL_FOLD VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XBFM VBN_FOLD BOOSTB VBN_FOLD VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBFK CELL_FOLD PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBN_SFTH
XBSS FEED_SFTH BOOSTB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=40 L=0.15 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
XBSR FEED_SFTH CELL_SFTH VSS sky130_fd_pr__res_high_po W=2.85 L=11.01 $ 1.3 kohm, 0.74 mA
XBSD0 CELL_SFTH CELL_SFTH DEG_SFTH0 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ four times the line diode
XBSG0 DEG_SFTH0 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=4.2
XBSD1 CELL_SFTH CELL_SFTH DEG_SFTH1 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBSG1 DEG_SFTH1 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=4.2
XBSD2 CELL_SFTH CELL_SFTH DEG_SFTH2 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBSG2 DEG_SFTH2 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=4.2
XBSD3 CELL_SFTH CELL_SFTH DEG_SFTH3 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBSG3 DEG_SFTH3 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=4.2
XBSD4 CELL_SFTH CELL_SFTH DEG_SFTH4 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBSG4 DEG_SFTH4 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=4.2
XBSD5 CELL_SFTH CELL_SFTH DEG_SFTH5 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBSG5 DEG_SFTH5 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=4.2
XBSD6 CELL_SFTH CELL_SFTH DEG_SFTH6 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBSG6 DEG_SFTH6 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=4.2
XBSD7 CELL_SFTH CELL_SFTH DEG_SFTH7 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBSG7 DEG_SFTH7 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=4.2
XBSD8 CELL_SFTH CELL_SFTH DEG_SFTH8 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBSG8 DEG_SFTH8 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=4.2
XBSD9 CELL_SFTH CELL_SFTH DEG_SFTH9 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBSG9 DEG_SFTH9 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=4.2
XBSD10 CELL_SFTH CELL_SFTH DEG_SFTH10 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBSG10 DEG_SFTH10 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=4.2
XBSD11 CELL_SFTH CELL_SFTH DEG_SFTH11 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBSG11 DEG_SFTH11 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=4.2
XBSP VBN_SFTH BOOST CELL_SFTH VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XBSM VBN_SFTH BOOSTB VBN_SFTH VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XBSK CELL_SFTH PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBN_PRE
XBPS FEED_PRE BOOSTB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBPR FEED_PRE CELL_PRE VSS sky130_fd_pr__res_high_po W=1.41 L=10.77 $ 2.6 kohm, 0.39 mA
XBPD CELL_PRE CELL_PRE VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=0.5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ six times the line diode
XBPP VBN_PRE BOOST CELL_PRE VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBPM VBN_PRE BOOSTB VBN_PRE VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBPK CELL_PRE PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBN_LAD
XBLS FEED_LAD BOOSTB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=40 L=0.15 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
XBLR FEED_LAD CELL_LAD VSS sky130_fd_pr__res_high_po W=1.41 L=6.54 $ 1.7 kohm, 0.62 mA
XBLD CELL_LAD CELL_LAD VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=0.5 nf=8 ad=34.8 as=34.8 pd=244.6 ps=244.6 $ four times the line diode
XBLP VBN_LAD BOOST CELL_LAD VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBLM VBN_LAD BOOSTB VBN_LAD VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBLK CELL_LAD PDI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBP_THA, sunk by a mirror of a resistor-fed diode
XBTS FEED_THA BOOSTB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBTR FEED_THA REF_THA VSS sky130_fd_pr__res_high_po W=1.41 L=7.54 $ 1.9 kohm, 0.5 mA
XBTN REF_THA REF_THA VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=4 ad=29 as=29 pd=202.3 ps=202.3 $ low fan-out, so the mirror starts within about 1 ns
XBTJ REF_THA BOOSTB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBTI CELL_THA REF_THA VSS VSS sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=8 ad=58 as=58 pd=404.6 ps=404.6 $ 1.0 mA
XBTD CELL_THA CELL_THA VDDA VDDA sky130_fd_pr__pfet_01v8 W=240 L=0.35 nf=20 ad=69.6 as=69.6 pd=491.6 ps=491.6 $ ten times the line diode
XBTP VBP_THA BOOST CELL_THA VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XBTM VBP_THA BOOSTB VBP_THA VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* wire, estimated
CWCKG CKG VSS 30f
CWCKGB CKGB VSS 20f
CWCKD CKD VSS 30f
CWNM NM VSS 10f
CWPM PM VSS 20f
CWTHA VBP_THA VSS 50f
CWLAD VBN_LAD VSS 50f
CWFLD VBN_FOLD VSS 200f
CWSFT VBN_SFTH VSS 200f
CWPRE VBN_PRE VSS 100f
CWRAMP RAMP VSS 5f
CWBST BOOST VSS 60f
CWBSTB BOOSTB VSS 60f

.ends
