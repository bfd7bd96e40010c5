Lodex active power at 200 MS/s, whole converter, encoder as kit cells
* post/power.py runs this deck with every block on a supply net of its own and averages each over tfrom to tto
.include clock.spice
.param fin={13/128/tper} amplitude={0.4*10**(-0.5/20)}
.param tfrom={tclk+8*tper} tto={tfrom+16*tper}

.include ../spice/lodex.spice
.include $ROOT/build/encoder/lodex_encoder_cells.spice
.include system.spice

vsrcp srcp 0 sin(0.4 {amplitude/2} {fin})
vsrcn srcn 0 sin(0.4 {-amplitude/2} {fin})
vpd pd 0 0

.save i(vdda) i(vddd)
.tran 100p {tto}

.meas tran analog_mw avg par('-i(vdda)*vdd*1000') from={tfrom} to={tto}
.meas tran digital_mw avg par('-i(vddd)*vdd*1000') from={tfrom} to={tto}
.meas tran active_mw avg par('-(i(vdda)+i(vddd))*vdd*1000') from={tfrom} to={tto}

.end
