.subckt lodex_folder INP VBN_FOLD VDDA VSS
XM1 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT TAIL VBN_FOLD VSS VSS sky130_fd_pr__nfet_01v8 W=25 L=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ tail
XR1 VDDA OUT VSS sky130_fd_pr__res_high_po W=1.41 L=5
.ends lodex_folder

.subckt lodex_sfth INP VBN_SFTH VDDA VSS
XMC CS VBN_SFTH VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends lodex_sfth

.subckt lodex_bias VBN_FOLD VDDA VSS
XMD VBN_FOLD VBN_FOLD VSS VSS sky130_fd_pr__nfet_01v8 W=25 L=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
.ends lodex_bias
