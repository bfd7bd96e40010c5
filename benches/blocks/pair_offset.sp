lodex folder pair offset testbench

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
vd vd 0 dc 0
vcm cm 0 0.4
esp sp cm vd 0 0.5
esn sn cm vd 0 -0.5
rsp sp inp 50
rsn sn inn 50

* front end as built, in track, so the pair sees the common mode of the ladder at this corner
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

* the four other pairs of folder 4 are fully steered at this crossing, so only their tails are kept:
* pairs 12 and 36 sink into F08P, pairs 4 and 28 into F08N
xmt12 f08p vbn_fold deg12 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xrt12 deg12 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
xmt36 f08p vbn_fold deg36 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xrt36 deg36 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
xmt4 f08n vbn_fold deg4 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xrt4 deg4 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1
xmt28 f08n vbn_fold deg28 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xrt28 deg28 0 0 sky130_fd_pr__res_high_po W=2.85 L=3.1

* The interpolation ring is left out. At this crossing F06 and F10 sit symmetrically about F08,
* so the ring carries no current into F08 and does not move its zero.

.control

* secant search on the pair output over the converter input, one operating point a step
* A dc sweep takes a gmin-stepped operating point at every step here because of the bias block's
* idle boost cells, so a few alter and op steps replace it. Every op opens a new plot, so the
* search keeps its state in variables.
set x0 = 0
alter vd dc = $x0
op
let out = v(f08p) - v(f08n)
let tap = v(p20) - v(n19)
set y0 = "$&out"
set t0 = "$&tap"
set x1 = 20e-3
alter vd dc = $x1
op
let out = v(f08p) - v(f08n)
let tap = v(p20) - v(n19)
set y1 = "$&out"
set t1 = "$&tap"

* the taps are linear in the input, so the first two steps give the front end's gain to them
let front_gain = (($t1) - ($t0)) / (($x1) - ($x0))
set gain = "$&front_gain"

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

* The offset is the gap between the pair's threshold and the input at which P20 meets N19, so the
* ladder's own spread and the front end's offset stay out of it, while the front end's gain stays in.
let threshold = $x1
let offset = (v(p20) - v(n19)) / ($gain)

* the search must end on the zero, within 1 uV of output, inside the input range
let miss = abs($y1)
let reach = abs(offset)
let front_gain = $gain
if miss gt 1e-6 or reach gt 50e-3 or front_gain lt 0.5
  echo "pair_offset: no zero crossing found, output $y1 V at $x1 V, front end gain $gain"
  quit 1
end
let pair_offset_mv = offset * 1e3
let pair_threshold_mv = threshold * 1e3
let pair_gate_cm_v = (v(p20) + v(n19)) / 2
let pair_out_cm_v = v(f08p)
let pair_tail_v = v(tail)
print pair_offset_mv pair_threshold_mv front_gain pair_gate_cm_v pair_out_cm_v pair_tail_v
.endc
.end
