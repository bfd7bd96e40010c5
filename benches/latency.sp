Lodex latency, whole converter, encoder as kit cells
.include clock.spice
.param first=4 tstop={tclk+(first+52+3)*tper}
.param ckgdelay=0.3n tstep={tclk+tedge/2+ckgdelay-0.5n-25p}

.include ../spice/lodex.spice
.include $ROOT/build/encoder/lodex_encoder_cells.spice
.include system.spice

* each level is held for two periods and changed 0.5 ns before the CKG edge that samples it: the first sample
* of a level tests timing, the second reads the code that the same level settles to
* levels: a code centre, full-scale steps, 0.45 V and 0.6 V beyond full scale, each input at a rail, and steps
* between codes across the range
vsrcp srcp 0 pwl(0 0.403125
+ {tstep+6*tper} 0.403125 {tstep+6*tper+50p} 0.203125
+ {tstep+8*tper} 0.203125 {tstep+8*tper+50p} 0.596875
+ {tstep+10*tper} 0.596875 {tstep+10*tper+50p} 0.203125
+ {tstep+12*tper} 0.203125 {tstep+12*tper+50p} 0.596875
+ {tstep+14*tper} 0.596875 {tstep+14*tper+50p} 0.209375
+ {tstep+16*tper} 0.209375 {tstep+16*tper+50p} 0.590625
+ {tstep+18*tper} 0.590625 {tstep+18*tper+50p} 0.625
+ {tstep+20*tper} 0.625 {tstep+20*tper+50p} 0.175
+ {tstep+22*tper} 0.175 {tstep+22*tper+50p} {vdd}
+ {tstep+24*tper} {vdd} {tstep+24*tper+50p} 0.396875
+ {tstep+26*tper} 0.396875 {tstep+26*tper+50p} 0
+ {tstep+28*tper} 0 {tstep+28*tper+50p} 0.409375
+ {tstep+30*tper} 0.409375 {tstep+30*tper+50p} 0.303125
+ {tstep+32*tper} 0.303125 {tstep+32*tper+50p} 0.496875
+ {tstep+34*tper} 0.496875 {tstep+34*tper+50p} 0.253125
+ {tstep+36*tper} 0.253125 {tstep+36*tper+50p} 0.546875
+ {tstep+38*tper} 0.546875 {tstep+38*tper+50p} 0.7
+ {tstep+40*tper} 0.7 {tstep+40*tper+50p} 0.353125
+ {tstep+42*tper} 0.353125 {tstep+42*tper+50p} 0.1
+ {tstep+44*tper} 0.1 {tstep+44*tper+50p} 0.453125
+ {tstep+46*tper} 0.453125 {tstep+46*tper+50p} 0.296875
+ {tstep+48*tper} 0.296875 {tstep+48*tper+50p} 0.503125
+ {tstep+50*tper} 0.503125 {tstep+50*tper+50p} 0.246875
+ {tstep+52*tper} 0.246875 {tstep+52*tper+50p} 0.553125
+ {tstep+54*tper} 0.553125 {tstep+54*tper+50p} 0.403125)
vsrcn srcn 0 pwl(0 0.396875
+ {tstep+6*tper} 0.396875 {tstep+6*tper+50p} 0.596875
+ {tstep+8*tper} 0.596875 {tstep+8*tper+50p} 0.203125
+ {tstep+10*tper} 0.203125 {tstep+10*tper+50p} 0.596875
+ {tstep+12*tper} 0.596875 {tstep+12*tper+50p} 0.203125
+ {tstep+14*tper} 0.203125 {tstep+14*tper+50p} 0.590625
+ {tstep+16*tper} 0.590625 {tstep+16*tper+50p} 0.209375
+ {tstep+18*tper} 0.209375 {tstep+18*tper+50p} 0.175
+ {tstep+20*tper} 0.175 {tstep+20*tper+50p} 0.625
+ {tstep+22*tper} 0.625 {tstep+22*tper+50p} 0
+ {tstep+24*tper} 0 {tstep+24*tper+50p} 0.403125
+ {tstep+26*tper} 0.403125 {tstep+26*tper+50p} {vdd}
+ {tstep+28*tper} {vdd} {tstep+28*tper+50p} 0.390625
+ {tstep+30*tper} 0.390625 {tstep+30*tper+50p} 0.496875
+ {tstep+32*tper} 0.496875 {tstep+32*tper+50p} 0.303125
+ {tstep+34*tper} 0.303125 {tstep+34*tper+50p} 0.546875
+ {tstep+36*tper} 0.546875 {tstep+36*tper+50p} 0.253125
+ {tstep+38*tper} 0.253125 {tstep+38*tper+50p} 0.1
+ {tstep+40*tper} 0.1 {tstep+40*tper+50p} 0.446875
+ {tstep+42*tper} 0.446875 {tstep+42*tper+50p} 0.7
+ {tstep+44*tper} 0.7 {tstep+44*tper+50p} 0.346875
+ {tstep+46*tper} 0.346875 {tstep+46*tper+50p} 0.503125
+ {tstep+48*tper} 0.503125 {tstep+48*tper+50p} 0.296875
+ {tstep+50*tper} 0.296875 {tstep+50*tper+50p} 0.553125
+ {tstep+52*tper} 0.553125 {tstep+52*tper+50p} 0.246875
+ {tstep+54*tper} 0.246875 {tstep+54*tper+50p} 0.396875)
vpd pd 0 0

.save v(vdda) v(clkraw) v(clk) v(xdut.ckg) v(srcp) v(srcn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr)
.save v(xdut.c00) v(xdut.c01) v(xdut.c02) v(xdut.c03) v(xdut.c04) v(xdut.c05) v(xdut.c06) v(xdut.c07) v(xdut.c08) v(xdut.c09) v(xdut.c10) v(xdut.c11) v(xdut.c12) v(xdut.c13) v(xdut.c14) v(xdut.c15) v(xdut.k0) v(xdut.k1) v(xdut.k2) v(xdut.k3)
.tran 100p {tstop}

.control
* the CKG delay behind the clock source moves with corner, so it is measured in a short run and the steps are
* moved by it
tran 100p 8n
let half = v(vdda)[0] / 2
meas tran tckg when v(xdut.ckg)=$&half rise=1
meas tran traw when v(clkraw)=$&half rise=1
let delay = tckg - traw
alterparam ckgdelay = $&delay
reset
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(clk) v(xdut.ckg) v(srcp) v(srcn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr) v(xdut.c00) v(xdut.c01) v(xdut.c02) v(xdut.c03) v(xdut.c04) v(xdut.c05) v(xdut.c06) v(xdut.c07) v(xdut.c08) v(xdut.c09) v(xdut.c10) v(xdut.c11) v(xdut.c12) v(xdut.c13) v(xdut.c14) v(xdut.c15) v(xdut.k0) v(xdut.k1) v(xdut.k2) v(xdut.k3)
.endc
.end
