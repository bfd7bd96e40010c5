Lodex wake-up from power-down, whole converter, encoder as kit cells
.include clock.spice
.param pd_phase=0
.param tpd={tclk+4*tper+pd_phase*tper} tstop={tpd+55n}

.include ../spice/lodex.spice
.include $ROOT/build/encoder/lodex_encoder_cells.spice
.include system.spice

* input held at +3/4 of full scale
vsrcp srcp 0 0.55
vsrcn srcn 0 0.25
vpd pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd+100p} 0)

.save v(clk) v(pd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr)
.save v(xdut.c00) v(xdut.c01) v(xdut.c02) v(xdut.c03) v(xdut.c04) v(xdut.c05) v(xdut.c06) v(xdut.c07) v(xdut.c08) v(xdut.c09) v(xdut.c10) v(xdut.c11) v(xdut.c12) v(xdut.c13) v(xdut.c14) v(xdut.c15) v(xdut.k0) v(xdut.k1) v(xdut.k2) v(xdut.k3)
.tran 100p {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(clk) v(pd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr) v(xdut.c00) v(xdut.c01) v(xdut.c02) v(xdut.c03) v(xdut.c04) v(xdut.c05) v(xdut.c06) v(xdut.c07) v(xdut.c08) v(xdut.c09) v(xdut.c10) v(xdut.c11) v(xdut.c12) v(xdut.c13) v(xdut.c14) v(xdut.c15) v(xdut.k0) v(xdut.k1) v(xdut.k2) v(xdut.k3)
.endc
.end
