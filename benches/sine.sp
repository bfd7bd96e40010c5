Lodex sine near fs/10, whole converter, encoder in cosimulation
.include clock.spice
.param fin={13/128/tper} amplitude={0.4*10**(-0.5/20)} vcm=0.4
.param first=4 samples=128 shift=0
.param tstop={tclk+(first+samples+3)*tper}

.include ../spice/lodex.spice
.include $ROOT/build/encoder/lodex_encoder_cosim.spice
.include system.spice

* a segment that starts at sample `shift` of the record sees the same sine, advanced in phase
vsrcp srcp 0 sin({vcm} {amplitude/2} {fin} 0 0 {360*fin*shift*tper})
vsrcn srcn 0 sin({vcm} {-amplitude/2} {fin} 0 0 {360*fin*shift*tper})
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
