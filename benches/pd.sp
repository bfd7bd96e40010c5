Lodex power-down current, whole converter, encoder as kit cells
.param tper=5n tclk=1n tpd={tclk+4*tper+1n}
.param tfrom={tpd+50n} tto={tfrom+4*tper}

.include ../spice/lodex.spice
.include $ROOT/build/encoder/lodex_encoder_cells.spice
.include system.spice

vsrcp srcp 0 0.45
vsrcn srcn 0 0.35
vpd pd 0 pwl(0 0 {tpd} 0 {tpd+100p} {vdd})

.save i(vdda) i(vddd) i(viref) v(xdut.c00) v(xdut.c00b) v(xdut.k0) v(xdut.k0b)
.tran 100p {tto}

.control
run
meas tran idd_ua avg par('-(i(vdda)+i(vddd))*1e6') from={tfrom} to={tto}
meas tran idda_ua avg par('-i(vdda)*1e6') from={tfrom} to={tto}
meas tran iddd_ua avg par('-i(vddd)*1e6') from={tfrom} to={tto}
meas tran iref_ua avg par('i(viref)*1e6') from={tfrom} to={tto}
meas tran fine_q_v avg v(xdut.c00) from={tfrom} to={tto}
meas tran fine_qb_v avg v(xdut.c00b) from={tfrom} to={tto}
meas tran coarse_q_v avg v(xdut.k0) from={tfrom} to={tto}
meas tran coarse_qb_v avg v(xdut.k0b) from={tfrom} to={tto}
.endc
.end
