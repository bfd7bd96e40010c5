Lodex slow full-scale ramp, whole converter, encoder in cosimulation
.include clock.spice
.param first=4 samples=288 vstart=-0.45 vstop=0.45 vcm=0.4
.param tstart={tclk+first*tper} tend={tstart+samples*tper} tstop={tend+3*tper}

.include ../spice/lodex.spice
.include $ROOT/build/encoder/lodex_encoder_cosim.spice
.include system.spice

* 3.125 mV a period over -0.45 V to +0.45 V differential, 4 samples per LSB; the ramp command
* may run it as segments, each with its own vstart, vstop and samples
vsrcp srcp 0 pwl(0 {vcm+vstart/2} {tstart} {vcm+vstart/2} {tend} {vcm+vstop/2})
vsrcn srcn 0 pwl(0 {vcm-vstart/2} {tstart} {vcm-vstart/2} {tend} {vcm-vstop/2})
vpd pd 0 0

.save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr)
.save v(xdut.c00) v(xdut.c01) v(xdut.c02) v(xdut.c03) v(xdut.c04) v(xdut.c05) v(xdut.c06) v(xdut.c07) v(xdut.c08) v(xdut.c09) v(xdut.c10) v(xdut.c11) v(xdut.c12) v(xdut.c13) v(xdut.c14) v(xdut.c15) v(xdut.k0) v(xdut.k1) v(xdut.k2) v(xdut.k3)
.tran 100p {tstop}

.control
* a command bench gets no init lines from the sign-off configuration
set num_threads=1
* ngspice drops trtol to 1 when XSPICE devices are present; 7 is its default in every other bench
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr) v(xdut.c00) v(xdut.c01) v(xdut.c02) v(xdut.c03) v(xdut.c04) v(xdut.c05) v(xdut.c06) v(xdut.c07) v(xdut.c08) v(xdut.c09) v(xdut.c10) v(xdut.c11) v(xdut.c12) v(xdut.c13) v(xdut.c14) v(xdut.c15) v(xdut.k0) v(xdut.k1) v(xdut.k2) v(xdut.k3)
.endc
.end
