Lodex slow full-scale ramp, whole converter, encoder in cosimulation
.param tper=5n tclk=1n first=6 samples=300 vstart=-0.45 vstop=0.45
.param tstart={tclk+first*tper} tend={tstart+samples*tper} tstop={tend+4*tper}

.include ../spice/lodex.spice
.include $ROOT/build/encoder/lodex_encoder_cosim.spice
.include system.spice

* 3 mV a period over -0.45 V to +0.45 V differential, about 4 samples per LSB; the ramp command
* may run it as segments, each with its own vstart, vstop and samples
vsrcp srcp 0 pwl(0 {0.4+vstart/2} {tstart} {0.4+vstart/2} {tend} {0.4+vstop/2})
vsrcn srcn 0 pwl(0 {0.4-vstart/2} {tstart} {0.4-vstart/2} {tend} {0.4-vstop/2})
vpd pd 0 0

.save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr)
.tran 100p {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr)
.endc
.end
