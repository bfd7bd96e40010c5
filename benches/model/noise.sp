lodex noise estimate at a fine comparator decision

* ngspice devices are silent in transient, so the converter's noise is estimated here from .noise of
* its stages in track, each integrated from 10 kHz to 100 GHz. The front track-and-hold samples the noise
* on its hold nodes (source, switches, kT/C), and the sfth samples that of its own hold nodes T/2 + delta
* later (ladder, folder crossing, sfth). The preamp is not sampled, and its own part is taken at its
* output as the latch sees it. The latch's own noise is left out.

vdda vdda 0 {vdd}

* reference current, V/R on a res_high_po, on its own supply
* the loop amplifier is clamped to the rails, because an unbounded gain can settle on a false solution
vref vref 0 {vdd}
vbandgap bandgap 0 0.5
bloop refgate 0 v=min(max(200*(v(bandgap)-v(refsense)), 0), vdd)
xrefn refdrain refgate refsense 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefr refsense 0 0 sky130_fd_pr__res_high_po W=0.69 L=52
xrefp1 refdrain refdrain vref vref sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=43 ps=64.5
xrefp2 iref refdrain vref vref sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=43 ps=64.5

* bias block powered up, clock stopped low
vclk clksource 0 0
rclk clksource clk 1k
vpd pdsource 0 0
rpd pdsource pd 1k
xbias clk pd iref ckg ckgb ckd vbp_tha vbn_lad vbn_fold vbn_sfth vbn_pre vdda 0 lodex_bias

* converter input at 0.40 V common mode through 50 ohm a side
vd vd 0 dc 0 ac 1
vcm cm 0 0.4
esp sp cm vd 0 0.5
esn sn cm vd 0 -0.5
rsp sp inp 50
rsn sn inn 50

* front end as built, in track
xtha inp inn ckg ckd pd vbp_tha op on vdda 0 lodex_tha
xlad op on vbn_lad p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19
+ p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 p32 p33 p34 p35 p36 p37 p38 p39
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19
+ n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 0 lodex_ladder

* pair 20 of folder 4 as built, reading P20 against N19
xma f08n p20 tail 0 sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
xmb f08p n19 tail 0 sky130_fd_pr__nfet_01v8_lvt W=58 L=0.2 nf=4 ad=8.41 as=12.615 pd=59.16 ps=88.74
xmt tail vbn_fold deg 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xrt deg 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1

* loads
xrlp vdda f08p 0 sky130_fd_pr__res_high_po W=2.85 L=12.7
xrln vdda f08n 0 sky130_fd_pr__res_high_po W=2.85 L=12.7

* steered tails: pairs 12 and 36 sink into F08P, pairs 4 and 28 into F08N
xmt12 f08p vbn_fold deg12 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xrt12 deg12 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
xmt36 f08p vbn_fold deg36 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xrt36 deg36 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
xmt4 f08n vbn_fold deg4 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xrt4 deg4 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
xmt28 f08n vbn_fold deg28 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xrt28 deg28 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1

* The interpolation ring is left out, as in the pair offset testbench. The F08 bus capacitance of the
* extracted array (115 fF a side, most of it to the neighbouring buses) is lumped to ground, because it
* sets the folder's noise bandwidth.
cf08p f08p 0 115f
cf08n f08n 0 115f

* sfth with its clock pin tied so that it tracks, and a fine comparator with its clock low
xsfth f08p f08n vdda vbn_sfth h08p h08n vdda 0 lodex_sfth
xcmp h08p h08n ckg vbn_pre q qb vdda 0 lodex_cmp

* resistor noise check, away from the rest
itest 0 rtest dc 100u ac 1
xrtest rtest 0 0 sky130_fd_pr__res_high_po W=1.41 L=14
btemp celsius 0 v=temper

.control

* KLU breaks .noise and the header selects it, so the whole run uses Sparse instead.
* The resistor check below fails unless the noise analysis really ran on it.
option sparse

* Noise slower than 10 kHz acts as an offset over a record. Above 100 GHz the kit's parasitic source and body
* resistances of the wide front sampler leave the hold node's spectrum falling only as 1/f up to about 1 THz, so
* the band runs to 10 THz and counts that floor, although a real sampler does not see it.
set fstart = 10e3
set fstop = 10e12

* secant search for the crossing of pair 20, one operating point a step
set x0 = 0
alter vd dc = $x0
op
let out = v(f08p) - v(f08n)
set y0 = "$&out"
set x1 = 20e-3
alter vd dc = $x1
op
let out = v(f08p) - v(f08n)
set y1 = "$&out"
repeat 8
  let slope = ($y1) - ($y0)
  if slope ne 0
    let next = ($x1) - ($y1) * (($x1) - ($x0)) / slope
    set x0 = $x1
    set y0 = $y1
    set x1 = "$&next"
    alter vd dc = $x1
    op
    let out = v(f08p) - v(f08n)
    set y1 = "$&out"
  end
end
let miss = abs($y1)
let reach = abs($x1)
if miss gt 1e-6 or reach gt 50e-3
  echo "noise: no crossing of pair 20 found, F08 at $y1 V for an input of $x1 V"
  quit 1
end

* resistance and temperature of the test resistor, for its check
let resistance = v(rtest) / 100e-6
let kelvin = v(celsius) + 273.15
set resistance = "$&resistance"
set kelvin = "$&kelvin"

* gains from the converter input at the crossing
ac lin 1 $fstart $fstart
let gain = real(v(xtha.hp) - v(xtha.hn))
set gain_front = "$&gain"
let gain = real(v(h08p) - v(h08n))
set gain_sfth = "$&gain"
let gain = real(v(xcmp.ap) - v(xcmp.an))
set gain_preamp = "$&gain"

* resistor check: 4kTR from its own resistance and the simulated temperature, within 3%
set sqrnoise
noise v(rtest) itest lin 1 $fstart $fstart
let resistor_share = onoise_spectrum / (4 * 1.380649e-23 * $kelvin * $resistance)
let resistor_density_nv = sqrt(onoise_spectrum) * 1e9
if resistor_share lt 0.97 or resistor_share gt 1.03
  echo "noise: test resistor gives $&resistor_density_nv nV/rtHz, $&resistor_share of its 4kTR power"
  quit 1
end
print resistor_density_nv

* Every run writes its spectra with every device's part to a scratch file, which must hold no negative,
* nan or infinite density. The power above the band, S(fstop) fstop for a first-order roll-off,
* must stay under 5% of the total.
set filetype = ascii

* front track-and-hold, the whole of its hold node noise
noise v(xtha.hp, xtha.hn) vd dec 10 $fstart $fstop 1
set front_node = "$&onoise_total"
setplot previous
let above = onoise_spectrum[length(frequency) - 1] * frequency[length(frequency) - 1] / $front_node
set above_front = "$&above"
write noise_spectra.raw
set bad_front = `grep -ci -e nan -e inf -e ^.- noise_spectra.raw`

* sfth hold nodes, less the front sampler's part, which the front hold capacitors have already frozen
noise v(h08p, h08n) vd dec 10 $fstart $fstop 1
let sampler = "onoise_total_rsp" + "onoise_total_rsn"
let sampler = sampler + "onoise_total.m.xtha.xsp1.msky130_fd_pr__nfet_01v8_lvt"
let sampler = sampler + "onoise_total.m.xtha.xsp2.msky130_fd_pr__pfet_01v8_lvt"
let sampler = sampler + "onoise_total.m.xtha.xsp3.msky130_fd_pr__nfet_01v8_lvt"
let sampler = sampler + "onoise_total.m.xtha.xsp4.msky130_fd_pr__pfet_01v8_lvt"
let sampler = sampler + "onoise_total.m.xtha.xsn1.msky130_fd_pr__nfet_01v8_lvt"
let sampler = sampler + "onoise_total.m.xtha.xsn2.msky130_fd_pr__pfet_01v8_lvt"
let sampler = sampler + "onoise_total.m.xtha.xsn3.msky130_fd_pr__nfet_01v8_lvt"
let sampler = sampler + "onoise_total.m.xtha.xsn4.msky130_fd_pr__pfet_01v8_lvt"
let held = onoise_total - sampler
set sfth_node = "$&held"
set sfth_total = "$&onoise_total"
setplot previous
let above = onoise_spectrum[length(frequency) - 1] * frequency[length(frequency) - 1] / $sfth_total
set above_sfth = "$&above"
write noise_spectra.raw
set bad_sfth = `grep -ci -e nan -e inf -e ^.- noise_spectra.raw`

* preamp output, the preamp's own devices only
noise v(xcmp.ap, xcmp.an) vd dec 10 $fstart $fstop 1
let own = "onoise_total.m.xcmp.xmpa.msky130_fd_pr__nfet_01v8_lvt"
let own = own + "onoise_total.m.xcmp.xmpb.msky130_fd_pr__nfet_01v8_lvt"
let own = own + "onoise_total.m.xcmp.xmpt.msky130_fd_pr__nfet_01v8"
let own = own + "onoise_total_r.xcmp.xrpa.rbody" + "onoise_total_r.xcmp.xrpa.rhead"
let own = own + "onoise_total_r.xcmp.xrpb.rbody" + "onoise_total_r.xcmp.xrpb.rhead"
set preamp_node = "$&own"
set preamp_total = "$&onoise_total"
setplot previous
let above = onoise_spectrum[length(frequency) - 1] * frequency[length(frequency) - 1] / $preamp_total
set above_preamp = "$&above"
write noise_spectra.raw
set bad_preamp = `grep -ci -e nan -e inf -e ^.- noise_spectra.raw`
shell rm -f noise_spectra.raw

if $bad_front gt 0 or $bad_sfth gt 0 or $bad_preamp gt 0
  echo "noise: negative or nan densities, $bad_front front, $bad_sfth sfth, $bad_preamp preamp values"
  quit 1
end
if $above_front gt 0.05 or $above_sfth gt 0.05 or $above_preamp gt 0.05
  echo "noise: band too narrow, shares above it $above_front front, $above_sfth sfth, $above_preamp preamp"
  quit 1
end
if $front_node le 0 or $sfth_node le 0 or $preamp_node le 0
  echo "noise: a part is not positive, $front_node front, $sfth_node sfth, $preamp_node preamp"
  quit 1
end
let gain_front = abs($gain_front)
let gain_sfth = abs($gain_sfth)
let gain_preamp = abs($gain_preamp)
if gain_front lt 0.5 or gain_sfth lt 0.5 or gain_preamp lt 0.5
  echo "noise: a gain is small, $gain_front, $gain_sfth, $gain_preamp"
  quit 1
end

* parts referred to the converter input, in rows front, folder, preamp
setplot new
compose part values 1 2 3
compose gain values $gain_front $gain_sfth $gain_preamp
compose node_v values $front_node $sfth_node $preamp_node
let node_v = sqrt(node_v)
let input_v = node_v / abs(gain)
set wr_singlescale
set wr_vecnames
wrdata noise.txt node_v gain input_v

let input_noise_uv = sqrt(mean(input_v * input_v) * length(input_v)) * 1e6
let front_noise_uv = input_v[0] * 1e6
let folder_noise_uv = input_v[1] * 1e6
let preamp_noise_uv = input_v[2] * 1e6
let crossing_mv = $x1 * 1e3
print input_noise_uv front_noise_uv folder_noise_uv preamp_noise_uv crossing_mv
.endc
.end
