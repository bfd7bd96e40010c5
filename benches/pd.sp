Lodex power-down current, whole converter, encoder as kit cells
.include clock.spice
.param tpd={tclk+4*tper+1n}
.param twin={4*tper} tlate={tpd+200n} tearly={tpd+100n} tstop={tlate+twin}

.include ../spice/lodex.spice
.include $ROOT/build/encoder/lodex_encoder_cells.spice
.include system.spice

vsrcp srcp 0 0.45
vsrcn srcn 0 0.35
* strongarm outputs must sit at their reset level, near VDDA, in power-down
vpd pd 0 pwl(0 0 {tpd} 0 {tpd+100p} {vdd})

* The clock keeps running in power-down, so its edges set most of the steps. A 1 ns maximum step
* only thins the points between edges, and every reading is a mean over whole periods.
.save i(vdda) i(vddd) i(viref) v(xdut.xfine00.s) v(xdut.xfine00.r) v(xdut.xcoarse0.s) v(xdut.xcoarse0.r)
.tran 100p {tstop} 0 1n

* supply current, late and early windows
* The floating tail nodes of the folder pairs and preamps keep charging from VDDA as 1/t after PD.
* The early window starts at half the delay of the late one, so the difference of the two
* readings is about the part of idd_ua that is still charging and not leakage.
.meas tran idd_ua avg par('-(i(vdda)+i(vddd))*1e6') from={tlate} to={tstop}
.meas tran idd_early_ua avg par('-(i(vdda)+i(vddd))*1e6') from={tearly} to={tearly+twin}
.meas tran idda_ua avg par('-i(vdda)*1e6') from={tlate} to={tstop}
.meas tran iddd_ua avg par('-i(vddd)*1e6') from={tlate} to={tstop}
.meas tran iref_ua avg par('i(viref)*1e6') from={tlate} to={tstop}

* strongarm outputs
.meas tran fine_s_v min v(xdut.xfine00.s) from={tearly} to={tstop}
.meas tran fine_r_v min v(xdut.xfine00.r) from={tearly} to={tstop}
.meas tran coarse_s_v min v(xdut.xcoarse0.s) from={tearly} to={tstop}
.meas tran coarse_r_v min v(xdut.xcoarse0.r) from={tearly} to={tstop}

.end
