Lodex wake-up from power-down, whole converter, encoder as kit cells
.param tper=5n tclk=1n pd_phase=0
.param tpd={tclk+4*tper+pd_phase*tper} tstop={tpd+70n}

.include ../spice/lodex.spice
.include $ROOT/build/encoder/lodex_encoder_cells.spice
.include system.spice

* input held at +3/4 of full scale
vsrcp srcp 0 0.55
vsrcn srcn 0 0.25
vpd pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd+100p} 0)

.save v(clk) v(pd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr)
.tran 100p {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(clk) v(pd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr)
.endc
.end
