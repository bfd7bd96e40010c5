Lodex power-down current, whole converter, encoder as kit cells
.include clock.spice
.param tpd={tclk+4*tper+1n}
.param tfrom={tpd+50n} tto={tfrom+4*tper}

.include ../spice/lodex.spice
.include $ROOT/build/encoder/lodex_encoder_cells.spice
.include system.spice

vsrcp srcp 0 0.45
vsrcn srcn 0 0.35
* strongarm outputs must sit at their reset level, near VDDA, in power-down
vpd pd 0 pwl(0 0 {tpd} 0 {tpd+100p} {vdd})

.save i(vdda) i(vddd) i(viref) v(xdut.xfine00.s) v(xdut.xfine00.r) v(xdut.xcoarse0.s) v(xdut.xcoarse0.r)
.tran 100p {tto}

.meas tran idd_ua avg par('-(i(vdda)+i(vddd))*1e6') from={tfrom} to={tto}
.meas tran idda_ua avg par('-i(vdda)*1e6') from={tfrom} to={tto}
.meas tran iddd_ua avg par('-i(vddd)*1e6') from={tfrom} to={tto}
.meas tran iref_ua avg par('i(viref)*1e6') from={tfrom} to={tto}
.meas tran fine_s_v min v(xdut.xfine00.s) from={tfrom} to={tto}
.meas tran fine_r_v min v(xdut.xfine00.r) from={tfrom} to={tto}
.meas tran coarse_s_v min v(xdut.xcoarse0.s) from={tfrom} to={tto}
.meas tran coarse_r_v min v(xdut.xcoarse0.r) from={tfrom} to={tto}

.end
