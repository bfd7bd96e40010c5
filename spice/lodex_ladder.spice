* lodex resistor ladder

* one segment, about 5.1 ohm: 21 equal stripes in parallel, because one stripe's contact heads alone are about
* 59 ohm even at the widest width. The value follows the T/H gain from the input to the tops (0.80 at tt, set by
* the follower's output conductance). Static codes of the whole converter at tt put one segment at 13.0 mV of
* T/H input, so the segment drop is about 10.4 mV. Resize it whenever the follower gain or the folder pairs change.
* The stripes are carried as m = 21, so they share one mismatch draw; the ladder's spread comes from a deck
* of separate stripes.
.subckt lodex_ladder_segment TOP BOTTOM VSS
XR TOP BOTTOM VSS sky130_fd_pr__res_high_po W=5.73 L=0.6 m=21
.ends lodex_ladder_segment

.subckt lodex_ladder OP ON VBN_LAD P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 P26 P27 P28 P29 P30 P31 P32 P33 P34 P35 P36 P37 P38 P39 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31 N32 N33 N34 N35 N36 N37 N38 N39 VSS

* tops, metal straps from the follower outputs
RTP OP P0 sky130_fd_pr__res_generic_m3 w=4 l=4
RTN ON N0 sky130_fd_pr__res_generic_m3 w=4 l=4

* strings, 2 mA each, which halves the far-tap time constant against 1 mA
XSP0 P0 P1 VSS lodex_ladder_segment
XSP1 P1 P2 VSS lodex_ladder_segment
XSP2 P2 P3 VSS lodex_ladder_segment
XSP3 P3 P4 VSS lodex_ladder_segment
XSP4 P4 P5 VSS lodex_ladder_segment
XSP5 P5 P6 VSS lodex_ladder_segment
XSP6 P6 P7 VSS lodex_ladder_segment
XSP7 P7 P8 VSS lodex_ladder_segment
XSP8 P8 P9 VSS lodex_ladder_segment
XSP9 P9 P10 VSS lodex_ladder_segment
XSP10 P10 P11 VSS lodex_ladder_segment
XSP11 P11 P12 VSS lodex_ladder_segment
XSP12 P12 P13 VSS lodex_ladder_segment
XSP13 P13 P14 VSS lodex_ladder_segment
XSP14 P14 P15 VSS lodex_ladder_segment
XSP15 P15 P16 VSS lodex_ladder_segment
XSP16 P16 P17 VSS lodex_ladder_segment
XSP17 P17 P18 VSS lodex_ladder_segment
XSP18 P18 P19 VSS lodex_ladder_segment
XSP19 P19 P20 VSS lodex_ladder_segment
XSP20 P20 P21 VSS lodex_ladder_segment
XSP21 P21 P22 VSS lodex_ladder_segment
XSP22 P22 P23 VSS lodex_ladder_segment
XSP23 P23 P24 VSS lodex_ladder_segment
XSP24 P24 P25 VSS lodex_ladder_segment
XSP25 P25 P26 VSS lodex_ladder_segment
XSP26 P26 P27 VSS lodex_ladder_segment
XSP27 P27 P28 VSS lodex_ladder_segment
XSP28 P28 P29 VSS lodex_ladder_segment
XSP29 P29 P30 VSS lodex_ladder_segment
XSP30 P30 P31 VSS lodex_ladder_segment
XSP31 P31 P32 VSS lodex_ladder_segment
XSP32 P32 P33 VSS lodex_ladder_segment
XSP33 P33 P34 VSS lodex_ladder_segment
XSP34 P34 P35 VSS lodex_ladder_segment
XSP35 P35 P36 VSS lodex_ladder_segment
XSP36 P36 P37 VSS lodex_ladder_segment
XSP37 P37 P38 VSS lodex_ladder_segment
XSP38 P38 P39 VSS lodex_ladder_segment

XSN0 N0 N1 VSS lodex_ladder_segment
XSN1 N1 N2 VSS lodex_ladder_segment
XSN2 N2 N3 VSS lodex_ladder_segment
XSN3 N3 N4 VSS lodex_ladder_segment
XSN4 N4 N5 VSS lodex_ladder_segment
XSN5 N5 N6 VSS lodex_ladder_segment
XSN6 N6 N7 VSS lodex_ladder_segment
XSN7 N7 N8 VSS lodex_ladder_segment
XSN8 N8 N9 VSS lodex_ladder_segment
XSN9 N9 N10 VSS lodex_ladder_segment
XSN10 N10 N11 VSS lodex_ladder_segment
XSN11 N11 N12 VSS lodex_ladder_segment
XSN12 N12 N13 VSS lodex_ladder_segment
XSN13 N13 N14 VSS lodex_ladder_segment
XSN14 N14 N15 VSS lodex_ladder_segment
XSN15 N15 N16 VSS lodex_ladder_segment
XSN16 N16 N17 VSS lodex_ladder_segment
XSN17 N17 N18 VSS lodex_ladder_segment
XSN18 N18 N19 VSS lodex_ladder_segment
XSN19 N19 N20 VSS lodex_ladder_segment
XSN20 N20 N21 VSS lodex_ladder_segment
XSN21 N21 N22 VSS lodex_ladder_segment
XSN22 N22 N23 VSS lodex_ladder_segment
XSN23 N23 N24 VSS lodex_ladder_segment
XSN24 N24 N25 VSS lodex_ladder_segment
XSN25 N25 N26 VSS lodex_ladder_segment
XSN26 N26 N27 VSS lodex_ladder_segment
XSN27 N27 N28 VSS lodex_ladder_segment
XSN28 N28 N29 VSS lodex_ladder_segment
XSN29 N29 N30 VSS lodex_ladder_segment
XSN30 N30 N31 VSS lodex_ladder_segment
XSN31 N31 N32 VSS lodex_ladder_segment
XSN32 N32 N33 VSS lodex_ladder_segment
XSN33 N33 N34 VSS lodex_ladder_segment
XSN34 N34 N35 VSS lodex_ladder_segment
XSN35 N35 N36 VSS lodex_ladder_segment
XSN36 N36 N37 VSS lodex_ladder_segment
XSN37 N37 N38 VSS lodex_ladder_segment
XSN38 N38 N39 VSS lodex_ladder_segment

* string sinks, 2 mA each at the VBN_LAD diode density of 5 uA/um
XMP P39 VBN_LAD VSS VSS sky130_fd_pr__nfet_01v8 W=400.0 L=0.5 nf=20 ad=116.0 as=116.0 pd=811.6 ps=811.6
XMN N39 VBN_LAD VSS VSS sky130_fd_pr__nfet_01v8 W=400.0 L=0.5 nf=20 ad=116.0 as=116.0 pd=811.6 ps=811.6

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
