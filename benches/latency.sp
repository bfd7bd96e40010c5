Lodex latency, whole converter, encoder as kit cells
.param tper=5n tclk=1n tstop={tclk+35*tper}

.include ../spice/lodex.spice
.include $ROOT/build/encoder/lodex_encoder_cells.spice
.include system.spice

* one level a period, changed 0.5 ns before its sampling edge: code centres, full-scale steps,
* 0.45 V and 0.6 V beyond full scale, and each input at a rail
vsrcp srcp 0 pwl(0 0.403125
+ {tclk+7*tper-0.5n} 0.403125 {tclk+7*tper-0.45n} 0.203125
+ {tclk+8*tper-0.5n} 0.203125 {tclk+8*tper-0.45n} 0.596875
+ {tclk+9*tper-0.5n} 0.596875 {tclk+9*tper-0.45n} 0.203125
+ {tclk+10*tper-0.5n} 0.203125 {tclk+10*tper-0.45n} 0.596875
+ {tclk+11*tper-0.5n} 0.596875 {tclk+11*tper-0.45n} 0.209375
+ {tclk+12*tper-0.5n} 0.209375 {tclk+12*tper-0.45n} 0.590625
+ {tclk+13*tper-0.5n} 0.590625 {tclk+13*tper-0.45n} 0.625
+ {tclk+14*tper-0.5n} 0.625 {tclk+14*tper-0.45n} 0.175
+ {tclk+15*tper-0.5n} 0.175 {tclk+15*tper-0.45n} {vdd}
+ {tclk+16*tper-0.5n} {vdd} {tclk+16*tper-0.45n} 0.396875
+ {tclk+17*tper-0.5n} 0.396875 {tclk+17*tper-0.45n} 0
+ {tclk+18*tper-0.5n} 0 {tclk+18*tper-0.45n} 0.409375
+ {tclk+19*tper-0.5n} 0.409375 {tclk+19*tper-0.45n} 0.303125
+ {tclk+20*tper-0.5n} 0.303125 {tclk+20*tper-0.45n} 0.496875
+ {tclk+21*tper-0.5n} 0.496875 {tclk+21*tper-0.45n} 0.253125
+ {tclk+22*tper-0.5n} 0.253125 {tclk+22*tper-0.45n} 0.546875
+ {tclk+23*tper-0.5n} 0.546875 {tclk+23*tper-0.45n} 0.7
+ {tclk+24*tper-0.5n} 0.7 {tclk+24*tper-0.45n} 0.353125
+ {tclk+25*tper-0.5n} 0.353125 {tclk+25*tper-0.45n} 0.1
+ {tclk+26*tper-0.5n} 0.1 {tclk+26*tper-0.45n} 0.453125
+ {tclk+27*tper-0.5n} 0.453125 {tclk+27*tper-0.45n} 0.296875
+ {tclk+28*tper-0.5n} 0.296875 {tclk+28*tper-0.45n} 0.503125
+ {tclk+29*tper-0.5n} 0.503125 {tclk+29*tper-0.45n} 0.246875
+ {tclk+30*tper-0.5n} 0.246875 {tclk+30*tper-0.45n} 0.553125
+ {tclk+31*tper-0.5n} 0.553125 {tclk+31*tper-0.45n} 0.403125)
vsrcn srcn 0 pwl(0 0.396875
+ {tclk+7*tper-0.5n} 0.396875 {tclk+7*tper-0.45n} 0.596875
+ {tclk+8*tper-0.5n} 0.596875 {tclk+8*tper-0.45n} 0.203125
+ {tclk+9*tper-0.5n} 0.203125 {tclk+9*tper-0.45n} 0.596875
+ {tclk+10*tper-0.5n} 0.596875 {tclk+10*tper-0.45n} 0.203125
+ {tclk+11*tper-0.5n} 0.203125 {tclk+11*tper-0.45n} 0.590625
+ {tclk+12*tper-0.5n} 0.590625 {tclk+12*tper-0.45n} 0.209375
+ {tclk+13*tper-0.5n} 0.209375 {tclk+13*tper-0.45n} 0.175
+ {tclk+14*tper-0.5n} 0.175 {tclk+14*tper-0.45n} 0.625
+ {tclk+15*tper-0.5n} 0.625 {tclk+15*tper-0.45n} 0
+ {tclk+16*tper-0.5n} 0 {tclk+16*tper-0.45n} 0.403125
+ {tclk+17*tper-0.5n} 0.403125 {tclk+17*tper-0.45n} {vdd}
+ {tclk+18*tper-0.5n} {vdd} {tclk+18*tper-0.45n} 0.390625
+ {tclk+19*tper-0.5n} 0.390625 {tclk+19*tper-0.45n} 0.496875
+ {tclk+20*tper-0.5n} 0.496875 {tclk+20*tper-0.45n} 0.303125
+ {tclk+21*tper-0.5n} 0.303125 {tclk+21*tper-0.45n} 0.546875
+ {tclk+22*tper-0.5n} 0.546875 {tclk+22*tper-0.45n} 0.253125
+ {tclk+23*tper-0.5n} 0.253125 {tclk+23*tper-0.45n} 0.1
+ {tclk+24*tper-0.5n} 0.1 {tclk+24*tper-0.45n} 0.446875
+ {tclk+25*tper-0.5n} 0.446875 {tclk+25*tper-0.45n} 0.7
+ {tclk+26*tper-0.5n} 0.7 {tclk+26*tper-0.45n} 0.346875
+ {tclk+27*tper-0.5n} 0.346875 {tclk+27*tper-0.45n} 0.503125
+ {tclk+28*tper-0.5n} 0.503125 {tclk+28*tper-0.45n} 0.296875
+ {tclk+29*tper-0.5n} 0.296875 {tclk+29*tper-0.45n} 0.553125
+ {tclk+30*tper-0.5n} 0.553125 {tclk+30*tper-0.45n} 0.246875
+ {tclk+31*tper-0.5n} 0.246875 {tclk+31*tper-0.45n} 0.396875)
vpd pd 0 0

.save v(clk) v(srcp) v(srcn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr)
.tran 100p {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(clk) v(srcp) v(srcn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr)
.endc
.end
