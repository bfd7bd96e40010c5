.subckt lodex INP INN CLK PD IREF D0 D1 D2 D3 D4 D5 OVR VDDA VDDD VSS

* bias and clocks
xbias CLK PD IREF CKG CKGB CKD VBP_THA VBN_LAD VBN_FOLD VBN_SFTH VBN_PRE VDDA VSS lodex_bias

* front track-and-hold and ladder
xtha INP INN CKG CKD PD VBP_THA OP ON VDDA VSS lodex_tha
xladder OP ON VBN_LAD P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21
+ P22 P23 P24 P25 P26 P27 P28 P29 P30 P31 P32 P33 P34 P35 P36 P37 P38 P39 N0 N1 N2 N3 N4 N5 N6 N7 N8
+ N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31 N32 N33
+ N34 N35 N36 N37 N38 N39 VSS lodex_ladder

* folders and interpolation
xfolder P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24
+ P25 P26 P27 P28 P29 P30 P31 P32 P33 P34 P35 P36 P37 P38 P39 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11
+ N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31 N32 N33 N34 N35
+ N36 N37 N38 N39 VBN_FOLD F00P F00N F01P F01N F02P F02N F03P F03N F04P F04N F05P F05N F06P F06N
+ F07P F07N F08P F08N F09P F09N F10P F10N F11P F11N F12P F12N F13P F13N F14P F14N F15P F15N VDDA VSS
+ lodex_folder

* interstage track-and-holds
xsfth00 F00P F00N CKD VBN_SFTH H00P H00N VDDA VSS lodex_sfth
xsfth01 F01P F01N CKD VBN_SFTH H01P H01N VDDA VSS lodex_sfth
xsfth02 F02P F02N CKD VBN_SFTH H02P H02N VDDA VSS lodex_sfth
xsfth03 F03P F03N CKD VBN_SFTH H03P H03N VDDA VSS lodex_sfth
xsfth04 F04P F04N CKD VBN_SFTH H04P H04N VDDA VSS lodex_sfth
xsfth05 F05P F05N CKD VBN_SFTH H05P H05N VDDA VSS lodex_sfth
xsfth06 F06P F06N CKD VBN_SFTH H06P H06N VDDA VSS lodex_sfth
xsfth07 F07P F07N CKD VBN_SFTH H07P H07N VDDA VSS lodex_sfth
xsfth08 F08P F08N CKD VBN_SFTH H08P H08N VDDA VSS lodex_sfth
xsfth09 F09P F09N CKD VBN_SFTH H09P H09N VDDA VSS lodex_sfth
xsfth10 F10P F10N CKD VBN_SFTH H10P H10N VDDA VSS lodex_sfth
xsfth11 F11P F11N CKD VBN_SFTH H11P H11N VDDA VSS lodex_sfth
xsfth12 F12P F12N CKD VBN_SFTH H12P H12N VDDA VSS lodex_sfth
xsfth13 F13P F13N CKD VBN_SFTH H13P H13N VDDA VSS lodex_sfth
xsfth14 F14P F14N CKD VBN_SFTH H14P H14N VDDA VSS lodex_sfth
xsfth15 F15P F15N CKD VBN_SFTH H15P H15N VDDA VSS lodex_sfth

* fine comparators in threshold order, C(i) on F((i+8) mod 16)
* C08 to C15 read F00 to F07 crossed, so that C00 to C15 form a plain Johnson code
xfine00 H08P H08N CKG VBN_PRE C00 C00B VDDA VSS lodex_cmp
xfine01 H09P H09N CKG VBN_PRE C01 C01B VDDA VSS lodex_cmp
xfine02 H10P H10N CKG VBN_PRE C02 C02B VDDA VSS lodex_cmp
xfine03 H11P H11N CKG VBN_PRE C03 C03B VDDA VSS lodex_cmp
xfine04 H12P H12N CKG VBN_PRE C04 C04B VDDA VSS lodex_cmp
xfine05 H13P H13N CKG VBN_PRE C05 C05B VDDA VSS lodex_cmp
xfine06 H14P H14N CKG VBN_PRE C06 C06B VDDA VSS lodex_cmp
xfine07 H15P H15N CKG VBN_PRE C07 C07B VDDA VSS lodex_cmp
xfine08 H00N H00P CKG VBN_PRE C08 C08B VDDA VSS lodex_cmp
xfine09 H01N H01P CKG VBN_PRE C09 C09B VDDA VSS lodex_cmp
xfine10 H02N H02P CKG VBN_PRE C10 C10B VDDA VSS lodex_cmp
xfine11 H03N H03P CKG VBN_PRE C11 C11B VDDA VSS lodex_cmp
xfine12 H04N H04P CKG VBN_PRE C12 C12B VDDA VSS lodex_cmp
xfine13 H05N H05P CKG VBN_PRE C13 C13B VDDA VSS lodex_cmp
xfine14 H06N H06P CKG VBN_PRE C14 C14B VDDA VSS lodex_cmp
xfine15 H07N H07P CKG VBN_PRE C15 C15B VDDA VSS lodex_cmp

* coarse comparators on the ladder, -287.5, -87.5, +87.5 and +287.5 mV
xcoarse0 P8 N31 CKGB VBN_PRE K0 K0B VDDA VSS lodex_cmp
xcoarse1 P16 N23 CKGB VBN_PRE K1 K1B VDDA VSS lodex_cmp
xcoarse2 P23 N16 CKGB VBN_PRE K2 K2B VDDA VSS lodex_cmp
xcoarse3 P31 N8 CKGB VBN_PRE K3 K3B VDDA VSS lodex_cmp

* encoder
* each testbench includes its own lodex_encoder: kit cells, or the gate-level netlist in cosimulation
xencoder CKG PD C00 C01 C02 C03 C04 C05 C06 C07 C08 C09 C10 C11 C12 C13 C14 C15 K0 K1 K2 K3 D0 D1 D2
+ D3 D4 D5 OVR VDDD VSS lodex_encoder

* wire between blocks, estimated
cwf00p F00P VSS 10f
cwf00n F00N VSS 10f
cwf01p F01P VSS 10f
cwf01n F01N VSS 10f
cwf02p F02P VSS 10f
cwf02n F02N VSS 10f
cwf03p F03P VSS 10f
cwf03n F03N VSS 10f
cwf04p F04P VSS 10f
cwf04n F04N VSS 10f
cwf05p F05P VSS 10f
cwf05n F05N VSS 10f
cwf06p F06P VSS 10f
cwf06n F06N VSS 10f
cwf07p F07P VSS 10f
cwf07n F07N VSS 10f
cwf08p F08P VSS 10f
cwf08n F08N VSS 10f
cwf09p F09P VSS 10f
cwf09n F09N VSS 10f
cwf10p F10P VSS 10f
cwf10n F10N VSS 10f
cwf11p F11P VSS 10f
cwf11n F11N VSS 10f
cwf12p F12P VSS 10f
cwf12n F12N VSS 10f
cwf13p F13P VSS 10f
cwf13n F13N VSS 10f
cwf14p F14P VSS 10f
cwf14n F14N VSS 10f
cwf15p F15P VSS 10f
cwf15n F15N VSS 10f
cwh00p H00P VSS 5f
cwh00n H00N VSS 5f
cwh01p H01P VSS 5f
cwh01n H01N VSS 5f
cwh02p H02P VSS 5f
cwh02n H02N VSS 5f
cwh03p H03P VSS 5f
cwh03n H03N VSS 5f
cwh04p H04P VSS 5f
cwh04n H04N VSS 5f
cwh05p H05P VSS 5f
cwh05n H05N VSS 5f
cwh06p H06P VSS 5f
cwh06n H06N VSS 5f
cwh07p H07P VSS 5f
cwh07n H07N VSS 5f
cwh08p H08P VSS 5f
cwh08n H08N VSS 5f
cwh09p H09P VSS 5f
cwh09n H09N VSS 5f
cwh10p H10P VSS 5f
cwh10n H10N VSS 5f
cwh11p H11P VSS 5f
cwh11n H11N VSS 5f
cwh12p H12P VSS 5f
cwh12n H12N VSS 5f
cwh13p H13P VSS 5f
cwh13n H13N VSS 5f
cwh14p H14P VSS 5f
cwh14n H14N VSS 5f
cwh15p H15P VSS 5f
cwh15n H15N VSS 5f
cwc00 C00 VSS 15f
cwc01 C01 VSS 15f
cwc02 C02 VSS 15f
cwc03 C03 VSS 15f
cwc04 C04 VSS 15f
cwc05 C05 VSS 15f
cwc06 C06 VSS 15f
cwc07 C07 VSS 15f
cwc08 C08 VSS 15f
cwc09 C09 VSS 15f
cwc10 C10 VSS 15f
cwc11 C11 VSS 15f
cwc12 C12 VSS 15f
cwc13 C13 VSS 15f
cwc14 C14 VSS 15f
cwc15 C15 VSS 15f
cwk0 K0 VSS 15f
cwk1 K1 VSS 15f
cwk2 K2 VSS 15f
cwk3 K3 VSS 15f
cwckd CKD VSS 100f
cwop OP VSS 30f
cwon ON VSS 30f

.ends lodex
