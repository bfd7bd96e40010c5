encoder_cosim: d_cosim encoder against kit-cell encoder
.include ../clock.spice

.include $ROOT/build/encoder/lodex_encoder_cells.spice
.include $ROOT/build/encoder/lodex_encoder_cosim_pair.spice

* supplies; drivers have their own so that vddd counts the kit-cell encoder alone
vddd vddd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock through a kit clock buffer
* The source starts 1.85 ns after tclk, so that PD falls well ahead of the first edge. CKG crosses mid-rail
* about 0.1 ns after the source does, at tzero.
.param tlead=1.85n
.param tzero={tclk+tlead+tedge/2+0.1n}
vclk clk 0 pulse(0 {vdd} {tclk+tlead} {tedge} {tedge} {duty*tper-tedge} {tper})
xclk clk 0 0 vdrv vdrv ckg sky130_fd_sc_hd__clkbuf_4

* power-down at start and after the output of the last sample has been read
.param tsleep={tzero+24*tper+1.7n}
vpd pd_drive 0 pwl(0 {vdd} {tclk} {vdd} {tclk+tedge} 0 {tsleep} 0 {tsleep+tedge} {vdd})
xpd pd_drive 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_1
.csparam tzero={tzero} tper={tper} tsleep={tsleep}

* samples, in codes: 0 63 37 15 16 31 32 8 9 24 25 47 48 55 56, under-range (-3), over-range (70),
* both rails (-80, 120), and 5 and 42 with a wrong comparator (C10, C02)
* The coarse bits of sample n change at tcoarse + n tper, as the coarse latches decide after the falling edge,
* and its fine bits at tfine + n tper, as the fine latches decide after the next rising edge.
.param tcoarse={tzero+duty*tper+0.3n} tfine={tzero+tper+0.6n}
Vc00 c00_drive 0 pwl(0 0 {tfine+2*tper} 0 {tfine+2*tper+tedge} {vdd} {tfine+5*tper} {vdd} {tfine+5*tper+tedge}
+ 0 {tfine+7*tper} 0 {tfine+7*tper+tedge} {vdd} {tfine+9*tper} {vdd} {tfine+9*tper+tedge} 0 {tfine+11*tper} 0
+ {tfine+11*tper+tedge} {vdd} {tfine+13*tper} {vdd} {tfine+13*tper+tedge} 0 {tfine+16*tper} 0
+ {tfine+16*tper+tedge} {vdd} {tfine+17*tper} {vdd} {tfine+17*tper+tedge} 0 {tfine+18*tper} 0
+ {tfine+18*tper+tedge} {vdd})
Vc01 c01_drive 0 pwl(0 0 {tfine+2*tper} 0 {tfine+2*tper+tedge} {vdd} {tfine+5*tper} {vdd} {tfine+5*tper+tedge}
+ 0 {tfine+7*tper} 0 {tfine+7*tper+tedge} {vdd} {tfine+9*tper} {vdd} {tfine+9*tper+tedge} 0 {tfine+11*tper} 0
+ {tfine+11*tper+tedge} {vdd} {tfine+13*tper} {vdd} {tfine+13*tper+tedge} 0 {tfine+16*tper} 0
+ {tfine+16*tper+tedge} {vdd} {tfine+17*tper} {vdd} {tfine+17*tper+tedge} 0 {tfine+18*tper} 0
+ {tfine+18*tper+tedge} {vdd})
Vc02 c02_drive 0 pwl(0 0 {tfine+2*tper} 0 {tfine+2*tper+tedge} {vdd} {tfine+5*tper} {vdd} {tfine+5*tper+tedge}
+ 0 {tfine+7*tper} 0 {tfine+7*tper+tedge} {vdd} {tfine+9*tper} {vdd} {tfine+9*tper+tedge} 0 {tfine+11*tper} 0
+ {tfine+11*tper+tedge} {vdd} {tfine+13*tper} {vdd} {tfine+13*tper+tedge} 0 {tfine+16*tper} 0
+ {tfine+16*tper+tedge} {vdd} {tfine+17*tper} {vdd} {tfine+17*tper+tedge} 0 {tfine+18*tper} 0
+ {tfine+18*tper+tedge} {vdd} {tfine+20*tper} {vdd} {tfine+20*tper+tedge} 0)
Vc03 c03_drive 0 pwl(0 0 {tfine+2*tper} 0 {tfine+2*tper+tedge} {vdd} {tfine+5*tper} {vdd} {tfine+5*tper+tedge}
+ 0 {tfine+7*tper} 0 {tfine+7*tper+tedge} {vdd} {tfine+9*tper} {vdd} {tfine+9*tper+tedge} 0 {tfine+11*tper} 0
+ {tfine+11*tper+tedge} {vdd} {tfine+13*tper} {vdd} {tfine+13*tper+tedge} 0 {tfine+16*tper} 0
+ {tfine+16*tper+tedge} {vdd} {tfine+17*tper} {vdd} {tfine+17*tper+tedge} 0 {tfine+18*tper} 0
+ {tfine+18*tper+tedge} {vdd})
Vc04 c04_drive 0 pwl(0 0 {tfine+2*tper} 0 {tfine+2*tper+tedge} {vdd} {tfine+5*tper} {vdd} {tfine+5*tper+tedge}
+ 0 {tfine+7*tper} 0 {tfine+7*tper+tedge} {vdd} {tfine+9*tper} {vdd} {tfine+9*tper+tedge} 0 {tfine+11*tper} 0
+ {tfine+11*tper+tedge} {vdd} {tfine+13*tper} {vdd} {tfine+13*tper+tedge} 0 {tfine+16*tper} 0
+ {tfine+16*tper+tedge} {vdd} {tfine+17*tper} {vdd} {tfine+17*tper+tedge} 0 {tfine+18*tper} 0
+ {tfine+18*tper+tedge} {vdd})
Vc05 c05_drive 0 pwl(0 0 {tfine+3*tper} 0 {tfine+3*tper+tedge} {vdd} {tfine+5*tper} {vdd} {tfine+5*tper+tedge}
+ 0 {tfine+7*tper} 0 {tfine+7*tper+tedge} {vdd} {tfine+9*tper} {vdd} {tfine+9*tper+tedge} 0 {tfine+11*tper} 0
+ {tfine+11*tper+tedge} {vdd} {tfine+13*tper} {vdd} {tfine+13*tper+tedge} 0 {tfine+16*tper} 0
+ {tfine+16*tper+tedge} {vdd} {tfine+17*tper} {vdd} {tfine+17*tper+tedge} 0 {tfine+18*tper} 0
+ {tfine+18*tper+tedge} {vdd} {tfine+19*tper} {vdd} {tfine+19*tper+tedge} 0 {tfine+20*tper} 0
+ {tfine+20*tper+tedge} {vdd})
Vc06 c06_drive 0 pwl(0 0 {tfine+3*tper} 0 {tfine+3*tper+tedge} {vdd} {tfine+5*tper} {vdd} {tfine+5*tper+tedge}
+ 0 {tfine+7*tper} 0 {tfine+7*tper+tedge} {vdd} {tfine+9*tper} {vdd} {tfine+9*tper+tedge} 0 {tfine+11*tper} 0
+ {tfine+11*tper+tedge} {vdd} {tfine+13*tper} {vdd} {tfine+13*tper+tedge} 0 {tfine+18*tper} 0
+ {tfine+18*tper+tedge} {vdd} {tfine+19*tper} {vdd} {tfine+19*tper+tedge} 0 {tfine+20*tper} 0
+ {tfine+20*tper+tedge} {vdd})
Vc07 c07_drive 0 pwl(0 0 {tfine+3*tper} 0 {tfine+3*tper+tedge} {vdd} {tfine+5*tper} {vdd} {tfine+5*tper+tedge}
+ 0 {tfine+7*tper} 0 {tfine+7*tper+tedge} {vdd} {tfine+9*tper} {vdd} {tfine+9*tper+tedge} 0 {tfine+11*tper} 0
+ {tfine+11*tper+tedge} {vdd} {tfine+14*tper} {vdd} {tfine+14*tper+tedge} 0 {tfine+20*tper} 0
+ {tfine+20*tper+tedge} {vdd})
Vc08 c08_drive 0 pwl(0 0 {tfine+3*tper} 0 {tfine+3*tper+tedge} {vdd} {tfine+5*tper} {vdd} {tfine+5*tper+tedge}
+ 0 {tfine+8*tper} 0 {tfine+8*tper+tedge} {vdd} {tfine+10*tper} {vdd} {tfine+10*tper+tedge} 0 {tfine+11*tper}
+ 0 {tfine+11*tper+tedge} {vdd} {tfine+15*tper} {vdd} {tfine+15*tper+tedge} 0 {tfine+17*tper} 0
+ {tfine+17*tper+tedge} {vdd} {tfine+18*tper} {vdd} {tfine+18*tper+tedge} 0 {tfine+20*tper} 0
+ {tfine+20*tper+tedge} {vdd})
Vc09 c09_drive 0 pwl(0 0 {tfine+3*tper} 0 {tfine+3*tper+tedge} {vdd} {tfine+5*tper} {vdd} {tfine+5*tper+tedge}
+ 0 {tfine+9*tper} 0 {tfine+9*tper+tedge} {vdd} {tfine+15*tper} {vdd} {tfine+15*tper+tedge} 0 {tfine+17*tper}
+ 0 {tfine+17*tper+tedge} {vdd} {tfine+18*tper} {vdd} {tfine+18*tper+tedge} 0 {tfine+20*tper} 0
+ {tfine+20*tper+tedge} {vdd})
Vc10 c10_drive 0 pwl(0 0 {tfine+3*tper} 0 {tfine+3*tper+tedge} {vdd} {tfine+5*tper} {vdd} {tfine+5*tper+tedge}
+ 0 {tfine+9*tper} 0 {tfine+9*tper+tedge} {vdd} {tfine+15*tper} {vdd} {tfine+15*tper+tedge} 0 {tfine+17*tper}
+ 0 {tfine+17*tper+tedge} {vdd} {tfine+18*tper} {vdd} {tfine+18*tper+tedge} 0 {tfine+19*tper} 0
+ {tfine+19*tper+tedge} {vdd} {tfine+20*tper} {vdd} {tfine+20*tper+tedge} 0)
Vc11 c11_drive 0 pwl(0 0 {tfine+3*tper} 0 {tfine+3*tper+tedge} {vdd} {tfine+5*tper} {vdd} {tfine+5*tper+tedge}
+ 0 {tfine+9*tper} 0 {tfine+9*tper+tedge} {vdd} {tfine+15*tper} {vdd} {tfine+15*tper+tedge} 0 {tfine+17*tper}
+ 0 {tfine+17*tper+tedge} {vdd} {tfine+18*tper} {vdd} {tfine+18*tper+tedge} 0)
Vc12 c12_drive 0 pwl(0 0 {tfine+3*tper} 0 {tfine+3*tper+tedge} {vdd} {tfine+5*tper} {vdd} {tfine+5*tper+tedge}
+ 0 {tfine+9*tper} 0 {tfine+9*tper+tedge} {vdd} {tfine+15*tper} {vdd} {tfine+15*tper+tedge} 0 {tfine+17*tper}
+ 0 {tfine+17*tper+tedge} {vdd} {tfine+18*tper} {vdd} {tfine+18*tper+tedge} 0)
Vc13 c13_drive 0 pwl(0 0 {tfine+3*tper} 0 {tfine+3*tper+tedge} {vdd} {tfine+5*tper} {vdd} {tfine+5*tper+tedge}
+ 0 {tfine+9*tper} 0 {tfine+9*tper+tedge} {vdd} {tfine+16*tper} {vdd} {tfine+16*tper+tedge} 0 {tfine+17*tper}
+ 0 {tfine+17*tper+tedge} {vdd} {tfine+18*tper} {vdd} {tfine+18*tper+tedge} 0)
Vc14 c14_drive 0 pwl(0 0 {tfine+3*tper} 0 {tfine+3*tper+tedge} {vdd} {tfine+5*tper} {vdd} {tfine+5*tper+tedge}
+ 0 {tfine+9*tper} 0 {tfine+9*tper+tedge} {vdd} {tfine+16*tper} {vdd} {tfine+16*tper+tedge} 0 {tfine+17*tper}
+ 0 {tfine+17*tper+tedge} {vdd} {tfine+18*tper} {vdd} {tfine+18*tper+tedge} 0)
Vc15 c15_drive 0 pwl(0 0 {tfine+tper} 0 {tfine+tper+tedge} {vdd} {tfine+2*tper} {vdd} {tfine+2*tper+tedge} 0
+ {tfine+4*tper} 0 {tfine+4*tper+tedge} {vdd} {tfine+6*tper} {vdd} {tfine+6*tper+tedge} 0 {tfine+9*tper} 0
+ {tfine+9*tper+tedge} {vdd} {tfine+11*tper} {vdd} {tfine+11*tper+tedge} 0 {tfine+12*tper} 0
+ {tfine+12*tper+tedge} {vdd} {tfine+16*tper} {vdd} {tfine+16*tper+tedge} 0 {tfine+17*tper} 0
+ {tfine+17*tper+tedge} {vdd} {tfine+18*tper} {vdd} {tfine+18*tper+tedge} 0)
Vk0 k0_drive 0 pwl(0 0 {tcoarse+tper} 0 {tcoarse+tper+tedge} {vdd} {tcoarse+7*tper} {vdd}
+ {tcoarse+7*tper+tedge} 0 {tcoarse+8*tper} 0 {tcoarse+8*tper+tedge} {vdd} {tcoarse+15*tper} {vdd}
+ {tcoarse+15*tper+tedge} 0 {tcoarse+16*tper} 0 {tcoarse+16*tper+tedge} {vdd} {tcoarse+17*tper} {vdd}
+ {tcoarse+17*tper+tedge} 0 {tcoarse+18*tper} 0 {tcoarse+18*tper+tedge} {vdd} {tcoarse+19*tper} {vdd}
+ {tcoarse+19*tper+tedge} 0 {tcoarse+20*tper} 0 {tcoarse+20*tper+tedge} {vdd})
Vk1 k1_drive 0 pwl(0 0 {tcoarse+tper} 0 {tcoarse+tper+tedge} {vdd} {tcoarse+3*tper} {vdd}
+ {tcoarse+3*tper+tedge} 0 {tcoarse+5*tper} 0 {tcoarse+5*tper+tedge} {vdd} {tcoarse+7*tper} {vdd}
+ {tcoarse+7*tper+tedge} 0 {tcoarse+10*tper} 0 {tcoarse+10*tper+tedge} {vdd} {tcoarse+15*tper} {vdd}
+ {tcoarse+15*tper+tedge} 0 {tcoarse+16*tper} 0 {tcoarse+16*tper+tedge} {vdd} {tcoarse+17*tper} {vdd}
+ {tcoarse+17*tper+tedge} 0 {tcoarse+18*tper} 0 {tcoarse+18*tper+tedge} {vdd} {tcoarse+19*tper} {vdd}
+ {tcoarse+19*tper+tedge} 0 {tcoarse+20*tper} 0 {tcoarse+20*tper+tedge} {vdd})
Vk2 k2_drive 0 pwl(0 0 {tcoarse+tper} 0 {tcoarse+tper+tedge} {vdd} {tcoarse+2*tper} {vdd}
+ {tcoarse+2*tper+tedge} 0 {tcoarse+11*tper} 0 {tcoarse+11*tper+tedge} {vdd} {tcoarse+15*tper} {vdd}
+ {tcoarse+15*tper+tedge} 0 {tcoarse+16*tper} 0 {tcoarse+16*tper+tedge} {vdd} {tcoarse+17*tper} {vdd}
+ {tcoarse+17*tper+tedge} 0 {tcoarse+18*tper} 0 {tcoarse+18*tper+tedge} {vdd} {tcoarse+19*tper} {vdd}
+ {tcoarse+19*tper+tedge} 0 {tcoarse+20*tper} 0 {tcoarse+20*tper+tedge} {vdd})
Vk3 k3_drive 0 pwl(0 0 {tcoarse+tper} 0 {tcoarse+tper+tedge} {vdd} {tcoarse+2*tper} {vdd}
+ {tcoarse+2*tper+tedge} 0 {tcoarse+13*tper} 0 {tcoarse+13*tper+tedge} {vdd} {tcoarse+15*tper} {vdd}
+ {tcoarse+15*tper+tedge} 0 {tcoarse+16*tper} 0 {tcoarse+16*tper+tedge} {vdd} {tcoarse+17*tper} {vdd}
+ {tcoarse+17*tper+tedge} 0 {tcoarse+18*tper} 0 {tcoarse+18*tper+tedge} {vdd} {tcoarse+19*tper} {vdd}
+ {tcoarse+19*tper+tedge} 0)
xc00 c00_drive 0 0 vdrv vdrv c00 sky130_fd_sc_hd__buf_1
xc01 c01_drive 0 0 vdrv vdrv c01 sky130_fd_sc_hd__buf_1
xc02 c02_drive 0 0 vdrv vdrv c02 sky130_fd_sc_hd__buf_1
xc03 c03_drive 0 0 vdrv vdrv c03 sky130_fd_sc_hd__buf_1
xc04 c04_drive 0 0 vdrv vdrv c04 sky130_fd_sc_hd__buf_1
xc05 c05_drive 0 0 vdrv vdrv c05 sky130_fd_sc_hd__buf_1
xc06 c06_drive 0 0 vdrv vdrv c06 sky130_fd_sc_hd__buf_1
xc07 c07_drive 0 0 vdrv vdrv c07 sky130_fd_sc_hd__buf_1
xc08 c08_drive 0 0 vdrv vdrv c08 sky130_fd_sc_hd__buf_1
xc09 c09_drive 0 0 vdrv vdrv c09 sky130_fd_sc_hd__buf_1
xc10 c10_drive 0 0 vdrv vdrv c10 sky130_fd_sc_hd__buf_1
xc11 c11_drive 0 0 vdrv vdrv c11 sky130_fd_sc_hd__buf_1
xc12 c12_drive 0 0 vdrv vdrv c12 sky130_fd_sc_hd__buf_1
xc13 c13_drive 0 0 vdrv vdrv c13 sky130_fd_sc_hd__buf_1
xc14 c14_drive 0 0 vdrv vdrv c14 sky130_fd_sc_hd__buf_1
xc15 c15_drive 0 0 vdrv vdrv c15 sky130_fd_sc_hd__buf_1
xk0 k0_drive 0 0 vdrv vdrv k0 sky130_fd_sc_hd__buf_1
xk1 k1_drive 0 0 vdrv vdrv k1 sky130_fd_sc_hd__buf_1
xk2 k2_drive 0 0 vdrv vdrv k2 sky130_fd_sc_hd__buf_1
xk3 k3_drive 0 0 vdrv vdrv k3 sky130_fd_sc_hd__buf_1

* both encoders on the same inputs, each output on 20 fF
xcells ckg pd c00 c01 c02 c03 c04 c05 c06 c07 c08 c09 c10 c11 c12 c13 c14 c15 k0 k1 k2 k3 cd0 cd1 cd2 cd3 cd4 cd5 covr vddd 0 lodex_encoder
xcosim ckg pd c00 c01 c02 c03 c04 c05 c06 c07 c08 c09 c10 c11 c12 c13 c14 c15 k0 k1 k2 k3 sd0 sd1 sd2 sd3 sd4 sd5 sovr vddd 0 lodex_encoder_cosim
ccd0 cd0 0 20f
ccd1 cd1 0 20f
ccd2 cd2 0 20f
ccd3 cd3 0 20f
ccd4 cd4 0 20f
ccd5 cd5 0 20f
ccovr covr 0 20f
csd0 sd0 0 20f
csd1 sd1 0 20f
csd2 sd2 0 20f
csd3 sd3 0 20f
csd4 sd4 0 20f
csd5 sd5 0 20f
csovr sovr 0 20f

.control
let tstop = tsleep + 2.5n
tran 50p $&tstop
meas tran cells_delay trig v(ckg) val=0.9 rise=4 targ v(cd5) val=0.9 rise=1
meas tran cosim_delay trig v(ckg) val=0.9 rise=4 targ v(sd5) val=0.9 rise=1
let average_to = tzero + 21 * tper
meas tran cells_current avg i(vddd) from=$&tzero to=$&average_to
let cells_clock_to_output_ns = cells_delay * 1e9
let cosim_clock_to_output_ns = cosim_delay * 1e9
let cells_vddd_mw = -cells_current * v(vddd)[0] * 1e3
echo "cells_clock_to_output_ns = $&cells_clock_to_output_ns"
echo "cosim_clock_to_output_ns = $&cosim_clock_to_output_ns"
echo "cells_vddd_mw = $&cells_vddd_mw"

linearize v(vddd) v(cd0) v(cd1) v(cd2) v(cd3) v(cd4) v(cd5) v(covr) v(sd0) v(sd1) v(sd2) v(sd3) v(sd4) v(sd5) v(sovr)
let half = v(vddd)[0] / 2
let cells = (v(cd0) gt half) + 2 * (v(cd1) gt half) + 4 * (v(cd2) gt half) + 8 * (v(cd3) gt half)
let cells = cells + 16 * (v(cd4) gt half) + 32 * (v(cd5) gt half) + 64 * (v(covr) gt half)
let cosim = (v(sd0) gt half) + 2 * (v(sd1) gt half) + 4 * (v(sd2) gt half) + 8 * (v(sd3) gt half)
let cosim = cosim + 16 * (v(sd4) gt half) + 32 * (v(sd5) gt half) + 64 * (v(sovr) gt half)

* expected code plus 64 for OVR, read 1.5 ns after edge n+2 and 0.1 ns before edge n+3
compose expected values 0 63 37 15 16 31 32 8 9 24 25 47 48 55 56 64 127 64 127 5 42
let step = 50p
let cells_misses = 0
let cosim_misses = 0
let n = 0
while n < length(expected)
  let early = floor((tzero + (n + 2) * tper + 1.5n) / step + 0.5)
  let late = floor((tzero + (n + 3) * tper - 0.1n) / step + 0.5)
  if (cells[early] ne expected[n]) or (cells[late] ne expected[n])
    let cells_misses = cells_misses + 1
    echo "cells miss: sample $&n reads $&cells[early] $&cells[late], expected $&expected[n]"
  end
  if (cosim[early] ne expected[n]) or (cosim[late] ne expected[n])
    let cosim_misses = cosim_misses + 1
    echo "cosim miss: sample $&n reads $&cosim[early] $&cosim[late], expected $&expected[n]"
  end
  let n = n + 1
end

* power-down clears both
let cleared = floor((tsleep + 1.5n) / step + 0.5)
if cells[cleared] ne 0
  let cells_misses = cells_misses + 1
  echo "cells miss: D and OVR not cleared by PD"
end
if cosim[cleared] ne 0
  let cosim_misses = cosim_misses + 1
  echo "cosim miss: D and OVR not cleared by PD"
end

echo "cells_misses = $&cells_misses"
echo "cosim_misses = $&cosim_misses"
.endc
.end
