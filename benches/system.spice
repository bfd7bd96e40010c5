* the converter in its system: supplies, clock buffer, reference current, input source impedance, output loads
* a deck that includes this file includes clock.spice and defines the sources vsrcp and vsrcn on srcp and srcn, and vpd on pd

* supplies of the IP
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* clock buffer on its own supply
vclk vclk 0 {vdd}
vclock clkraw 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {duty*tper-tedge} {tper})
xclkbuf clkraw 0 0 vclk vclk clk sky130_fd_sc_hd__clkbuf_4
cclk clk 0 20f

* reference current, V/R on a res_high_po resistor, on its own supply
* the amplifier stands for the system's reference loop and lies outside the IP; its output is clamped
* to the rails, because an unbounded gain lets the operating point settle on a false solution
vref vref 0 {vdd}
vbandgap bandgap 0 0.5
bloop refgate 0 v=min(max(200*(v(bandgap)-v(refsense)), 0), vdd)
xrefn refdrain refgate refsense 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefr refsense 0 0 sky130_fd_pr__res_high_po W=0.69 L=52
xrefp1 refdrain refdrain vref vref sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=43 ps=64.5
xrefp2 irefsource refdrain vref vref sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=43 ps=64.5

* ammeter on the IREF pin
viref irefsource iref 0

* input through 50 ohm per side
rinp srcp inp 50
rinn srcn inn 50

* converter
xdut inp inn clk pd iref d0 d1 d2 d3 d4 d5 ovr vdda vddd 0 lodex

* every set-reset latch starts resolved, because the operating point leaves it metastable at mid-rail
.ic v(xdut.c00)=0 v(xdut.c00b)={vdd} v(xdut.c01)=0 v(xdut.c01b)={vdd} v(xdut.c02)=0 v(xdut.c02b)={vdd}
+ v(xdut.c03)=0 v(xdut.c03b)={vdd} v(xdut.c04)=0 v(xdut.c04b)={vdd} v(xdut.c05)=0 v(xdut.c05b)={vdd}
+ v(xdut.c06)=0 v(xdut.c06b)={vdd} v(xdut.c07)=0 v(xdut.c07b)={vdd} v(xdut.c08)=0 v(xdut.c08b)={vdd}
+ v(xdut.c09)=0 v(xdut.c09b)={vdd} v(xdut.c10)=0 v(xdut.c10b)={vdd} v(xdut.c11)=0 v(xdut.c11b)={vdd}
+ v(xdut.c12)=0 v(xdut.c12b)={vdd} v(xdut.c13)=0 v(xdut.c13b)={vdd} v(xdut.c14)=0 v(xdut.c14b)={vdd}
+ v(xdut.c15)=0 v(xdut.c15b)={vdd} v(xdut.k0)=0 v(xdut.k0b)={vdd} v(xdut.k1)=0 v(xdut.k1b)={vdd}
+ v(xdut.k2)=0 v(xdut.k2b)={vdd} v(xdut.k3)=0 v(xdut.k3b)={vdd}

* output loads
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f
cd4 d4 0 20f
cd5 d5 0 20f
covr ovr 0 20f
