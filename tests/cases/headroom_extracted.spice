* The cells of bench ramp
.subckt lodex_folder INP VBN_FOLD VDDA VSS
X0 tail0 INP OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=4.205 pd=29.58 as=2.1025 ps=14.79 w=14.5 l=0.2
X9 deg0 VBN_FOLD tail0 VSS sky130_fd_pr__nfet_01v8 ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=1
X8 deg0 VSS VSS sky130_fd_pr__res_high_po_1p41 l=3.1
C0 OUT VSS 9.1f
.ends

.subckt lodex_sfth INP VBN_SFTH VDDA VSS
XMC CS VBN_SFTH VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends lodex_sfth
