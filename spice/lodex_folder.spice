.subckt lodex_folder
+ P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 P26
+ P27 P28 P29 P30 P31 P32 P33 P34 P35 P36 P37 P38 P39
+ N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26
+ N27 N28 N29 N30 N31 N32 N33 N34 N35 N36 N37 N38 N39
+ VBN_FOLD F00P F00N F01P F01N F02P F02N F03P F03N F04P F04N F05P F05N F06P F06N F07P F07N F08P F08N
+ F09P F09N F10P F10N F11P F11N F12P F12N F13P F13N F14P F14N F15P F15N VDDA VSS

* pairs: W L = 11.6 um2, 1.6 mV sigma a device and 2.27 mV between the two, W/L = 290 for weak inversion
* the end pairs of each folder see one neighbour only, and the current that neighbour leaves on its off side
* shifts their threshold, so the pairs are made wide and short to cut that current
* L = 0.2 rather than more area: the gate load sets the ladder's far-tap settling, and L = 0.15 loses
* more to drain-voltage dependence than it gains in W/L
* tails: 75 uA copies of the VBN_FOLD diode units in lodex_bias, with the same device and resistor
* the pair leaves the tail node near 0.20 V at ff, 85 C, so the tail is W/L = 50 (Vdsat 0.13 V there) on 0.5 k
* of degeneration (33 mV), a wide resistor that matches better than the narrow 1.0 k it replaced
* pairs 0, 2 and 4 of a folder raise FP - FN as the input rises through them, pairs 1 and 3 lower it

* folder 0, pairs 0 8 16 24 32
XM0A F00N P0 TAIL0 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM0B F00P N39 TAIL0 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT0 TAIL0 VBN_FOLD DEG0 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT0 DEG0 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM8A F00P P8 TAIL8 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM8B F00N N31 TAIL8 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT8 TAIL8 VBN_FOLD DEG8 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT8 DEG8 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM16A F00N P16 TAIL16 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM16B F00P N23 TAIL16 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT16 TAIL16 VBN_FOLD DEG16 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT16 DEG16 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM24A F00P P24 TAIL24 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM24B F00N N15 TAIL24 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT24 TAIL24 VBN_FOLD DEG24 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT24 DEG24 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM32A F00N P32 TAIL32 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM32B F00P N7 TAIL32 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT32 TAIL32 VBN_FOLD DEG32 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT32 DEG32 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1

* folder 1, pairs 1 9 17 25 33
XM1A F02N P1 TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM1B F02P N38 TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT1 TAIL1 VBN_FOLD DEG1 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT1 DEG1 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM9A F02P P9 TAIL9 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM9B F02N N30 TAIL9 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT9 TAIL9 VBN_FOLD DEG9 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT9 DEG9 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM17A F02N P17 TAIL17 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM17B F02P N22 TAIL17 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT17 TAIL17 VBN_FOLD DEG17 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT17 DEG17 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM25A F02P P25 TAIL25 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM25B F02N N14 TAIL25 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT25 TAIL25 VBN_FOLD DEG25 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT25 DEG25 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM33A F02N P33 TAIL33 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM33B F02P N6 TAIL33 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT33 TAIL33 VBN_FOLD DEG33 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT33 DEG33 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1

* folder 2, pairs 2 10 18 26 34
XM2A F04N P2 TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM2B F04P N37 TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT2 TAIL2 VBN_FOLD DEG2 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT2 DEG2 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM10A F04P P10 TAIL10 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM10B F04N N29 TAIL10 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT10 TAIL10 VBN_FOLD DEG10 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT10 DEG10 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM18A F04N P18 TAIL18 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM18B F04P N21 TAIL18 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT18 TAIL18 VBN_FOLD DEG18 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT18 DEG18 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM26A F04P P26 TAIL26 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM26B F04N N13 TAIL26 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT26 TAIL26 VBN_FOLD DEG26 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT26 DEG26 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM34A F04N P34 TAIL34 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM34B F04P N5 TAIL34 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT34 TAIL34 VBN_FOLD DEG34 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT34 DEG34 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1

* folder 3, pairs 3 11 19 27 35
XM3A F06N P3 TAIL3 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM3B F06P N36 TAIL3 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT3 TAIL3 VBN_FOLD DEG3 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT3 DEG3 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM11A F06P P11 TAIL11 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM11B F06N N28 TAIL11 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT11 TAIL11 VBN_FOLD DEG11 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT11 DEG11 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM19A F06N P19 TAIL19 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM19B F06P N20 TAIL19 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT19 TAIL19 VBN_FOLD DEG19 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT19 DEG19 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM27A F06P P27 TAIL27 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM27B F06N N12 TAIL27 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT27 TAIL27 VBN_FOLD DEG27 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT27 DEG27 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM35A F06N P35 TAIL35 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM35B F06P N4 TAIL35 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT35 TAIL35 VBN_FOLD DEG35 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT35 DEG35 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1

* folder 4, pairs 4 12 20 28 36
XM4A F08N P4 TAIL4 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM4B F08P N35 TAIL4 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT4 TAIL4 VBN_FOLD DEG4 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT4 DEG4 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM12A F08P P12 TAIL12 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM12B F08N N27 TAIL12 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT12 TAIL12 VBN_FOLD DEG12 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT12 DEG12 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM20A F08N P20 TAIL20 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM20B F08P N19 TAIL20 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT20 TAIL20 VBN_FOLD DEG20 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT20 DEG20 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM28A F08P P28 TAIL28 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM28B F08N N11 TAIL28 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT28 TAIL28 VBN_FOLD DEG28 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT28 DEG28 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM36A F08N P36 TAIL36 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM36B F08P N3 TAIL36 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT36 TAIL36 VBN_FOLD DEG36 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT36 DEG36 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1

* folder 5, pairs 5 13 21 29 37
XM5A F10N P5 TAIL5 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM5B F10P N34 TAIL5 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT5 TAIL5 VBN_FOLD DEG5 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT5 DEG5 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM13A F10P P13 TAIL13 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM13B F10N N26 TAIL13 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT13 TAIL13 VBN_FOLD DEG13 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT13 DEG13 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM21A F10N P21 TAIL21 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM21B F10P N18 TAIL21 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT21 TAIL21 VBN_FOLD DEG21 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT21 DEG21 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM29A F10P P29 TAIL29 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM29B F10N N10 TAIL29 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT29 TAIL29 VBN_FOLD DEG29 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT29 DEG29 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM37A F10N P37 TAIL37 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM37B F10P N2 TAIL37 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT37 TAIL37 VBN_FOLD DEG37 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT37 DEG37 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1

* folder 6, pairs 6 14 22 30 38
XM6A F12N P6 TAIL6 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM6B F12P N33 TAIL6 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT6 TAIL6 VBN_FOLD DEG6 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT6 DEG6 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM14A F12P P14 TAIL14 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM14B F12N N25 TAIL14 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT14 TAIL14 VBN_FOLD DEG14 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT14 DEG14 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM22A F12N P22 TAIL22 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM22B F12P N17 TAIL22 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT22 TAIL22 VBN_FOLD DEG22 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT22 DEG22 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM30A F12P P30 TAIL30 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM30B F12N N9 TAIL30 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT30 TAIL30 VBN_FOLD DEG30 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT30 DEG30 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM38A F12N P38 TAIL38 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM38B F12P N1 TAIL38 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT38 TAIL38 VBN_FOLD DEG38 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT38 DEG38 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1

* folder 7, pairs 7 15 23 31 39
XM7A F14N P7 TAIL7 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM7B F14P N32 TAIL7 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT7 TAIL7 VBN_FOLD DEG7 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT7 DEG7 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM15A F14P P15 TAIL15 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM15B F14N N24 TAIL15 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT15 TAIL15 VBN_FOLD DEG15 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT15 DEG15 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM23A F14N P23 TAIL23 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM23B F14P N16 TAIL23 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT23 TAIL23 VBN_FOLD DEG23 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT23 DEG23 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM31A F14P P31 TAIL31 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM31B F14N N8 TAIL31 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT31 TAIL31 VBN_FOLD DEG31 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT31 DEG31 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XM39A F14N P39 TAIL39 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XM39B F14P N0 TAIL39 VSS sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
XMT39 TAIL39 VBN_FOLD DEG39 VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRT39 DEG39 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=3.1

* loads, 1.6 k for It RL = 0.12 V
XRL00P VDDA F00P VSS sky130_fd_pr__res_high_po W=2.85 L=12.7
XRL00N VDDA F00N VSS sky130_fd_pr__res_high_po W=2.85 L=12.7
XRL02P VDDA F02P VSS sky130_fd_pr__res_high_po W=2.85 L=12.7
XRL02N VDDA F02N VSS sky130_fd_pr__res_high_po W=2.85 L=12.7
XRL04P VDDA F04P VSS sky130_fd_pr__res_high_po W=2.85 L=12.7
XRL04N VDDA F04N VSS sky130_fd_pr__res_high_po W=2.85 L=12.7
XRL06P VDDA F06P VSS sky130_fd_pr__res_high_po W=2.85 L=12.7
XRL06N VDDA F06N VSS sky130_fd_pr__res_high_po W=2.85 L=12.7
XRL08P VDDA F08P VSS sky130_fd_pr__res_high_po W=2.85 L=12.7
XRL08N VDDA F08N VSS sky130_fd_pr__res_high_po W=2.85 L=12.7
XRL10P VDDA F10P VSS sky130_fd_pr__res_high_po W=2.85 L=12.7
XRL10N VDDA F10N VSS sky130_fd_pr__res_high_po W=2.85 L=12.7
XRL12P VDDA F12P VSS sky130_fd_pr__res_high_po W=2.85 L=12.7
XRL12N VDDA F12N VSS sky130_fd_pr__res_high_po W=2.85 L=12.7
XRL14P VDDA F14P VSS sky130_fd_pr__res_high_po W=2.85 L=12.7
XRL14N VDDA F14N VSS sky130_fd_pr__res_high_po W=2.85 L=12.7

* interpolation ring, 0.8 k a half
XRI00PA F00P F01P VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI00PB F01P F02P VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI00NA F00N F01N VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI00NB F01N F02N VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI02PA F02P F03P VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI02PB F03P F04P VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI02NA F02N F03N VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI02NB F03N F04N VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI04PA F04P F05P VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI04PB F05P F06P VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI04NA F04N F05N VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI04NB F05N F06N VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI06PA F06P F07P VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI06PB F07P F08P VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI06NA F06N F07N VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI06NB F07N F08N VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI08PA F08P F09P VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI08PB F09P F10P VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI08NA F08N F09N VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI08NB F09N F10N VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI10PA F10P F11P VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI10PB F11P F12P VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI10NA F10N F11N VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI10NB F11N F12N VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI12PA F12P F13P VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI12PB F13P F14P VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI12NA F12N F13N VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI12NB F13N F14N VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
* F15 closes the ring on folder 0 with its sides swapped
XRI14PA F14P F15P VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI14PB F15P F00N VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI14NA F14N F15N VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
XRI14NB F15N F00P VSS sky130_fd_pr__res_high_po W=2.85 L=5.1
.ends lodex_folder
