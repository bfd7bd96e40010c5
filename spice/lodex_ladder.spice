* lodex resistor ladder

.subckt lodex_ladder OP ON VBN_LAD P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 P26 P27 P28 P29 P30 P31 P32 P33 P34 P35 P36 P37 P38 P39 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31 N32 N33 N34 N35 N36 N37 N38 N39 VSS

* tops, metal straps from the follower outputs
RTP OP P0 sky130_fd_pr__res_generic_m3 w=4 l=4
RTN ON N0 sky130_fd_pr__res_generic_m3 w=4 l=4

* string P, 8 devices a segment
XRP0_0 P0 P1 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP0_1 P0 P1 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP0_2 P0 P1 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP0_3 P0 P1 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP0_4 P0 P1 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP0_5 P0 P1 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP0_6 P0 P1 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP0_7 P0 P1 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP1_0 P1 P2 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP1_1 P1 P2 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP1_2 P1 P2 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP1_3 P1 P2 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP1_4 P1 P2 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP1_5 P1 P2 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP1_6 P1 P2 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP1_7 P1 P2 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP2_0 P2 P3 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP2_1 P2 P3 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP2_2 P2 P3 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP2_3 P2 P3 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP2_4 P2 P3 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP2_5 P2 P3 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP2_6 P2 P3 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP2_7 P2 P3 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP3_0 P3 P4 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP3_1 P3 P4 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP3_2 P3 P4 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP3_3 P3 P4 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP3_4 P3 P4 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP3_5 P3 P4 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP3_6 P3 P4 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP3_7 P3 P4 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP4_0 P4 P5 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP4_1 P4 P5 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP4_2 P4 P5 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP4_3 P4 P5 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP4_4 P4 P5 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP4_5 P4 P5 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP4_6 P4 P5 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP4_7 P4 P5 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP5_0 P5 P6 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP5_1 P5 P6 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP5_2 P5 P6 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP5_3 P5 P6 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP5_4 P5 P6 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP5_5 P5 P6 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP5_6 P5 P6 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP5_7 P5 P6 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP6_0 P6 P7 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP6_1 P6 P7 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP6_2 P6 P7 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP6_3 P6 P7 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP6_4 P6 P7 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP6_5 P6 P7 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP6_6 P6 P7 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP6_7 P6 P7 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP7_0 P7 P8 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP7_1 P7 P8 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP7_2 P7 P8 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP7_3 P7 P8 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP7_4 P7 P8 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP7_5 P7 P8 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP7_6 P7 P8 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP7_7 P7 P8 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP8_0 P8 P9 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP8_1 P8 P9 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP8_2 P8 P9 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP8_3 P8 P9 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP8_4 P8 P9 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP8_5 P8 P9 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP8_6 P8 P9 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP8_7 P8 P9 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP9_0 P9 P10 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP9_1 P9 P10 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP9_2 P9 P10 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP9_3 P9 P10 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP9_4 P9 P10 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP9_5 P9 P10 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP9_6 P9 P10 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP9_7 P9 P10 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP10_0 P10 P11 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP10_1 P10 P11 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP10_2 P10 P11 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP10_3 P10 P11 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP10_4 P10 P11 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP10_5 P10 P11 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP10_6 P10 P11 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP10_7 P10 P11 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP11_0 P11 P12 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP11_1 P11 P12 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP11_2 P11 P12 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP11_3 P11 P12 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP11_4 P11 P12 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP11_5 P11 P12 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP11_6 P11 P12 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP11_7 P11 P12 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP12_0 P12 P13 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP12_1 P12 P13 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP12_2 P12 P13 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP12_3 P12 P13 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP12_4 P12 P13 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP12_5 P12 P13 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP12_6 P12 P13 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP12_7 P12 P13 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP13_0 P13 P14 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP13_1 P13 P14 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP13_2 P13 P14 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP13_3 P13 P14 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP13_4 P13 P14 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP13_5 P13 P14 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP13_6 P13 P14 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP13_7 P13 P14 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP14_0 P14 P15 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP14_1 P14 P15 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP14_2 P14 P15 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP14_3 P14 P15 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP14_4 P14 P15 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP14_5 P14 P15 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP14_6 P14 P15 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP14_7 P14 P15 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP15_0 P15 P16 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP15_1 P15 P16 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP15_2 P15 P16 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP15_3 P15 P16 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP15_4 P15 P16 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP15_5 P15 P16 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP15_6 P15 P16 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP15_7 P15 P16 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP16_0 P16 P17 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP16_1 P16 P17 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP16_2 P16 P17 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP16_3 P16 P17 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP16_4 P16 P17 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP16_5 P16 P17 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP16_6 P16 P17 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP16_7 P16 P17 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP17_0 P17 P18 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP17_1 P17 P18 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP17_2 P17 P18 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP17_3 P17 P18 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP17_4 P17 P18 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP17_5 P17 P18 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP17_6 P17 P18 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP17_7 P17 P18 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP18_0 P18 P19 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP18_1 P18 P19 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP18_2 P18 P19 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP18_3 P18 P19 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP18_4 P18 P19 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP18_5 P18 P19 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP18_6 P18 P19 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP18_7 P18 P19 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP19_0 P19 P20 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP19_1 P19 P20 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP19_2 P19 P20 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP19_3 P19 P20 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP19_4 P19 P20 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP19_5 P19 P20 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP19_6 P19 P20 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP19_7 P19 P20 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP20_0 P20 P21 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP20_1 P20 P21 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP20_2 P20 P21 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP20_3 P20 P21 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP20_4 P20 P21 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP20_5 P20 P21 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP20_6 P20 P21 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP20_7 P20 P21 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP21_0 P21 P22 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP21_1 P21 P22 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP21_2 P21 P22 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP21_3 P21 P22 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP21_4 P21 P22 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP21_5 P21 P22 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP21_6 P21 P22 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP21_7 P21 P22 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP22_0 P22 P23 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP22_1 P22 P23 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP22_2 P22 P23 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP22_3 P22 P23 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP22_4 P22 P23 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP22_5 P22 P23 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP22_6 P22 P23 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP22_7 P22 P23 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP23_0 P23 P24 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP23_1 P23 P24 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP23_2 P23 P24 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP23_3 P23 P24 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP23_4 P23 P24 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP23_5 P23 P24 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP23_6 P23 P24 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP23_7 P23 P24 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP24_0 P24 P25 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP24_1 P24 P25 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP24_2 P24 P25 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP24_3 P24 P25 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP24_4 P24 P25 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP24_5 P24 P25 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP24_6 P24 P25 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP24_7 P24 P25 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP25_0 P25 P26 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP25_1 P25 P26 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP25_2 P25 P26 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP25_3 P25 P26 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP25_4 P25 P26 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP25_5 P25 P26 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP25_6 P25 P26 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP25_7 P25 P26 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP26_0 P26 P27 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP26_1 P26 P27 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP26_2 P26 P27 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP26_3 P26 P27 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP26_4 P26 P27 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP26_5 P26 P27 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP26_6 P26 P27 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP26_7 P26 P27 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP27_0 P27 P28 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP27_1 P27 P28 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP27_2 P27 P28 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP27_3 P27 P28 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP27_4 P27 P28 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP27_5 P27 P28 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP27_6 P27 P28 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP27_7 P27 P28 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP28_0 P28 P29 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP28_1 P28 P29 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP28_2 P28 P29 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP28_3 P28 P29 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP28_4 P28 P29 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP28_5 P28 P29 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP28_6 P28 P29 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP28_7 P28 P29 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP29_0 P29 P30 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP29_1 P29 P30 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP29_2 P29 P30 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP29_3 P29 P30 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP29_4 P29 P30 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP29_5 P29 P30 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP29_6 P29 P30 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP29_7 P29 P30 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP30_0 P30 P31 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP30_1 P30 P31 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP30_2 P30 P31 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP30_3 P30 P31 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP30_4 P30 P31 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP30_5 P30 P31 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP30_6 P30 P31 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP30_7 P30 P31 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP31_0 P31 P32 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP31_1 P31 P32 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP31_2 P31 P32 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP31_3 P31 P32 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP31_4 P31 P32 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP31_5 P31 P32 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP31_6 P31 P32 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP31_7 P31 P32 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP32_0 P32 P33 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP32_1 P32 P33 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP32_2 P32 P33 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP32_3 P32 P33 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP32_4 P32 P33 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP32_5 P32 P33 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP32_6 P32 P33 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP32_7 P32 P33 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP33_0 P33 P34 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP33_1 P33 P34 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP33_2 P33 P34 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP33_3 P33 P34 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP33_4 P33 P34 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP33_5 P33 P34 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP33_6 P33 P34 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP33_7 P33 P34 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP34_0 P34 P35 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP34_1 P34 P35 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP34_2 P34 P35 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP34_3 P34 P35 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP34_4 P34 P35 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP34_5 P34 P35 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP34_6 P34 P35 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP34_7 P34 P35 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP35_0 P35 P36 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP35_1 P35 P36 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP35_2 P35 P36 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP35_3 P35 P36 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP35_4 P35 P36 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP35_5 P35 P36 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP35_6 P35 P36 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP35_7 P35 P36 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP36_0 P36 P37 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP36_1 P36 P37 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP36_2 P36 P37 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP36_3 P36 P37 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP36_4 P36 P37 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP36_5 P36 P37 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP36_6 P36 P37 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP36_7 P36 P37 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP37_0 P37 P38 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP37_1 P37 P38 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP37_2 P37 P38 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP37_3 P37 P38 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP37_4 P37 P38 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP37_5 P37 P38 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP37_6 P37 P38 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP37_7 P37 P38 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP38_0 P38 P39 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP38_1 P38 P39 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP38_2 P38 P39 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP38_3 P38 P39 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP38_4 P38 P39 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP38_5 P38 P39 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP38_6 P38 P39 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRP38_7 P38 P39 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5

* string N, 8 devices a segment
XRN0_0 N0 N1 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN0_1 N0 N1 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN0_2 N0 N1 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN0_3 N0 N1 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN0_4 N0 N1 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN0_5 N0 N1 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN0_6 N0 N1 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN0_7 N0 N1 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN1_0 N1 N2 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN1_1 N1 N2 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN1_2 N1 N2 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN1_3 N1 N2 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN1_4 N1 N2 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN1_5 N1 N2 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN1_6 N1 N2 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN1_7 N1 N2 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN2_0 N2 N3 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN2_1 N2 N3 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN2_2 N2 N3 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN2_3 N2 N3 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN2_4 N2 N3 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN2_5 N2 N3 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN2_6 N2 N3 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN2_7 N2 N3 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN3_0 N3 N4 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN3_1 N3 N4 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN3_2 N3 N4 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN3_3 N3 N4 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN3_4 N3 N4 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN3_5 N3 N4 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN3_6 N3 N4 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN3_7 N3 N4 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN4_0 N4 N5 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN4_1 N4 N5 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN4_2 N4 N5 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN4_3 N4 N5 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN4_4 N4 N5 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN4_5 N4 N5 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN4_6 N4 N5 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN4_7 N4 N5 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN5_0 N5 N6 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN5_1 N5 N6 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN5_2 N5 N6 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN5_3 N5 N6 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN5_4 N5 N6 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN5_5 N5 N6 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN5_6 N5 N6 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN5_7 N5 N6 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN6_0 N6 N7 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN6_1 N6 N7 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN6_2 N6 N7 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN6_3 N6 N7 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN6_4 N6 N7 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN6_5 N6 N7 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN6_6 N6 N7 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN6_7 N6 N7 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN7_0 N7 N8 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN7_1 N7 N8 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN7_2 N7 N8 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN7_3 N7 N8 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN7_4 N7 N8 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN7_5 N7 N8 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN7_6 N7 N8 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN7_7 N7 N8 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN8_0 N8 N9 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN8_1 N8 N9 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN8_2 N8 N9 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN8_3 N8 N9 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN8_4 N8 N9 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN8_5 N8 N9 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN8_6 N8 N9 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN8_7 N8 N9 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN9_0 N9 N10 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN9_1 N9 N10 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN9_2 N9 N10 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN9_3 N9 N10 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN9_4 N9 N10 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN9_5 N9 N10 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN9_6 N9 N10 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN9_7 N9 N10 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN10_0 N10 N11 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN10_1 N10 N11 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN10_2 N10 N11 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN10_3 N10 N11 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN10_4 N10 N11 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN10_5 N10 N11 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN10_6 N10 N11 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN10_7 N10 N11 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN11_0 N11 N12 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN11_1 N11 N12 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN11_2 N11 N12 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN11_3 N11 N12 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN11_4 N11 N12 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN11_5 N11 N12 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN11_6 N11 N12 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN11_7 N11 N12 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN12_0 N12 N13 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN12_1 N12 N13 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN12_2 N12 N13 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN12_3 N12 N13 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN12_4 N12 N13 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN12_5 N12 N13 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN12_6 N12 N13 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN12_7 N12 N13 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN13_0 N13 N14 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN13_1 N13 N14 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN13_2 N13 N14 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN13_3 N13 N14 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN13_4 N13 N14 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN13_5 N13 N14 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN13_6 N13 N14 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN13_7 N13 N14 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN14_0 N14 N15 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN14_1 N14 N15 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN14_2 N14 N15 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN14_3 N14 N15 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN14_4 N14 N15 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN14_5 N14 N15 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN14_6 N14 N15 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN14_7 N14 N15 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN15_0 N15 N16 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN15_1 N15 N16 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN15_2 N15 N16 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN15_3 N15 N16 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN15_4 N15 N16 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN15_5 N15 N16 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN15_6 N15 N16 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN15_7 N15 N16 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN16_0 N16 N17 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN16_1 N16 N17 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN16_2 N16 N17 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN16_3 N16 N17 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN16_4 N16 N17 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN16_5 N16 N17 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN16_6 N16 N17 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN16_7 N16 N17 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN17_0 N17 N18 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN17_1 N17 N18 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN17_2 N17 N18 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN17_3 N17 N18 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN17_4 N17 N18 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN17_5 N17 N18 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN17_6 N17 N18 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN17_7 N17 N18 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN18_0 N18 N19 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN18_1 N18 N19 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN18_2 N18 N19 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN18_3 N18 N19 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN18_4 N18 N19 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN18_5 N18 N19 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN18_6 N18 N19 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN18_7 N18 N19 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN19_0 N19 N20 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN19_1 N19 N20 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN19_2 N19 N20 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN19_3 N19 N20 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN19_4 N19 N20 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN19_5 N19 N20 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN19_6 N19 N20 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN19_7 N19 N20 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN20_0 N20 N21 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN20_1 N20 N21 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN20_2 N20 N21 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN20_3 N20 N21 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN20_4 N20 N21 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN20_5 N20 N21 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN20_6 N20 N21 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN20_7 N20 N21 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN21_0 N21 N22 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN21_1 N21 N22 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN21_2 N21 N22 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN21_3 N21 N22 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN21_4 N21 N22 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN21_5 N21 N22 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN21_6 N21 N22 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN21_7 N21 N22 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN22_0 N22 N23 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN22_1 N22 N23 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN22_2 N22 N23 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN22_3 N22 N23 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN22_4 N22 N23 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN22_5 N22 N23 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN22_6 N22 N23 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN22_7 N22 N23 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN23_0 N23 N24 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN23_1 N23 N24 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN23_2 N23 N24 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN23_3 N23 N24 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN23_4 N23 N24 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN23_5 N23 N24 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN23_6 N23 N24 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN23_7 N23 N24 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN24_0 N24 N25 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN24_1 N24 N25 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN24_2 N24 N25 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN24_3 N24 N25 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN24_4 N24 N25 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN24_5 N24 N25 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN24_6 N24 N25 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN24_7 N24 N25 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN25_0 N25 N26 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN25_1 N25 N26 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN25_2 N25 N26 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN25_3 N25 N26 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN25_4 N25 N26 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN25_5 N25 N26 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN25_6 N25 N26 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN25_7 N25 N26 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN26_0 N26 N27 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN26_1 N26 N27 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN26_2 N26 N27 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN26_3 N26 N27 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN26_4 N26 N27 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN26_5 N26 N27 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN26_6 N26 N27 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN26_7 N26 N27 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN27_0 N27 N28 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN27_1 N27 N28 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN27_2 N27 N28 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN27_3 N27 N28 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN27_4 N27 N28 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN27_5 N27 N28 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN27_6 N27 N28 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN27_7 N27 N28 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN28_0 N28 N29 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN28_1 N28 N29 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN28_2 N28 N29 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN28_3 N28 N29 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN28_4 N28 N29 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN28_5 N28 N29 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN28_6 N28 N29 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN28_7 N28 N29 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN29_0 N29 N30 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN29_1 N29 N30 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN29_2 N29 N30 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN29_3 N29 N30 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN29_4 N29 N30 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN29_5 N29 N30 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN29_6 N29 N30 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN29_7 N29 N30 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN30_0 N30 N31 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN30_1 N30 N31 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN30_2 N30 N31 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN30_3 N30 N31 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN30_4 N30 N31 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN30_5 N30 N31 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN30_6 N30 N31 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN30_7 N30 N31 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN31_0 N31 N32 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN31_1 N31 N32 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN31_2 N31 N32 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN31_3 N31 N32 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN31_4 N31 N32 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN31_5 N31 N32 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN31_6 N31 N32 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN31_7 N31 N32 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN32_0 N32 N33 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN32_1 N32 N33 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN32_2 N32 N33 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN32_3 N32 N33 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN32_4 N32 N33 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN32_5 N32 N33 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN32_6 N32 N33 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN32_7 N32 N33 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN33_0 N33 N34 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN33_1 N33 N34 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN33_2 N33 N34 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN33_3 N33 N34 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN33_4 N33 N34 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN33_5 N33 N34 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN33_6 N33 N34 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN33_7 N33 N34 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN34_0 N34 N35 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN34_1 N34 N35 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN34_2 N34 N35 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN34_3 N34 N35 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN34_4 N34 N35 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN34_5 N34 N35 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN34_6 N34 N35 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN34_7 N34 N35 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN35_0 N35 N36 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN35_1 N35 N36 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN35_2 N35 N36 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN35_3 N35 N36 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN35_4 N35 N36 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN35_5 N35 N36 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN35_6 N35 N36 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN35_7 N35 N36 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN36_0 N36 N37 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN36_1 N36 N37 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN36_2 N36 N37 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN36_3 N36 N37 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN36_4 N36 N37 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN36_5 N36 N37 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN36_6 N36 N37 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN36_7 N36 N37 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN37_0 N37 N38 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN37_1 N37 N38 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN37_2 N37 N38 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN37_3 N37 N38 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN37_4 N37 N38 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN37_5 N37 N38 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN37_6 N37 N38 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN37_7 N37 N38 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN38_0 N38 N39 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN38_1 N38 N39 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN38_2 N38 N39 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN38_3 N38 N39 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN38_4 N38 N39 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN38_5 N38 N39 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN38_6 N38 N39 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5
XRN38_7 N38 N39 VSS sky130_fd_pr__res_high_po W=5.73 L=0.5

* string sinks
XMP P39 VBN_LAD VSS VSS sky130_fd_pr__nfet_01v8 W=200.0 L=0.5 nf=10 ad=58.0 as=58.0 pd=405.8 ps=405.8
XMN N39 VBN_LAD VSS VSS sky130_fd_pr__nfet_01v8 W=200.0 L=0.5 nf=10 ad=58.0 as=58.0 pd=405.8 ps=405.8

* wire, estimated


CWP0 P0 VSS 3f
CWP1 P1 VSS 3f
CWP2 P2 VSS 3f
CWP3 P3 VSS 3f
CWP4 P4 VSS 3f
CWP5 P5 VSS 3f
CWP6 P6 VSS 3f
CWP7 P7 VSS 3f
CWP8 P8 VSS 3f
CWP9 P9 VSS 3f
CWP10 P10 VSS 3f
CWP11 P11 VSS 3f
CWP12 P12 VSS 3f
CWP13 P13 VSS 3f
CWP14 P14 VSS 3f
CWP15 P15 VSS 3f
CWP16 P16 VSS 3f
CWP17 P17 VSS 3f
CWP18 P18 VSS 3f
CWP19 P19 VSS 3f
CWP20 P20 VSS 3f
CWP21 P21 VSS 3f
CWP22 P22 VSS 3f
CWP23 P23 VSS 3f
CWP24 P24 VSS 3f
CWP25 P25 VSS 3f
CWP26 P26 VSS 3f
CWP27 P27 VSS 3f
CWP28 P28 VSS 3f
CWP29 P29 VSS 3f
CWP30 P30 VSS 3f
CWP31 P31 VSS 3f
CWP32 P32 VSS 3f
CWP33 P33 VSS 3f
CWP34 P34 VSS 3f
CWP35 P35 VSS 3f
CWP36 P36 VSS 3f
CWP37 P37 VSS 3f
CWP38 P38 VSS 3f
CWP39 P39 VSS 3f
CWN0 N0 VSS 3f
CWN1 N1 VSS 3f
CWN2 N2 VSS 3f
CWN3 N3 VSS 3f
CWN4 N4 VSS 3f
CWN5 N5 VSS 3f
CWN6 N6 VSS 3f
CWN7 N7 VSS 3f
CWN8 N8 VSS 3f
CWN9 N9 VSS 3f
CWN10 N10 VSS 3f
CWN11 N11 VSS 3f
CWN12 N12 VSS 3f
CWN13 N13 VSS 3f
CWN14 N14 VSS 3f
CWN15 N15 VSS 3f
CWN16 N16 VSS 3f
CWN17 N17 VSS 3f
CWN18 N18 VSS 3f
CWN19 N19 VSS 3f
CWN20 N20 VSS 3f
CWN21 N21 VSS 3f
CWN22 N22 VSS 3f
CWN23 N23 VSS 3f
CWN24 N24 VSS 3f
CWN25 N25 VSS 3f
CWN26 N26 VSS 3f
CWN27 N27 VSS 3f
CWN28 N28 VSS 3f
CWN29 N29 VSS 3f
CWN30 N30 VSS 3f
CWN31 N31 VSS 3f
CWN32 N32 VSS 3f
CWN33 N33 VSS 3f
CWN34 N34 VSS 3f
CWN35 N35 VSS 3f
CWN36 N36 VSS 3f
CWN37 N37 VSS 3f
CWN38 N38 VSS 3f
CWN39 N39 VSS 3f
CWB VBN_LAD VSS 20f

.ends
