Lodex sine near fs/10, whole converter, encoder in cosimulation
.param tper=5n tclk=1n fin={13/128/tper} amplitude={0.4*10**(-0.5/20)} vcm=0.4
.param tstop={tclk+144*tper}

.include ../spice/lodex.spice
.include $ROOT/build/encoder/lodex_encoder_cosim.spice
.include system.spice

vsrcp srcp 0 sin({vcm} {amplitude/2} {fin})
vsrcn srcn 0 sin({vcm} {-amplitude/2} {fin})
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
