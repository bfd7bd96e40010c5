Design notes
============

Failures met while the first cut was built, each with its symptom, cause and fix. Figures come from block testbenches on the schematic at the corner named.

Front end and bias
------------------

Track-return delay too slow
   The front track-and-hold's return to track came 1.8 ns after CKG fell at ss_hot. The delay chain used L = 0.5 um inverters. Minimum-length inverters with 4 fF trim capacitors give 0.31 to 0.52 ns over the four corners.

Hold node dragged by the follower
   A full-scale step 0.5 ns before the sampling edge moved the hold node by 60 to 140 mV while OP was still slewing, through the gate capacitance of the large pfet_01v8_lvt follower. Cross-coupled MIM capacitors (hold node P to ON, hold node N to OP) cancel most of the differential part, which leaves 6 to 25 mV. The rest is still open (case S1 of the design review).

Clock inverter active in power-down
   The bias block drew 3.8 uA in power-down because its CLK input inverter kept toggling on VDDA. CLK is now gated with not-PD in its first gate, and the block draws 0.06 uA at tt.

mult on kit devices
   The kit's subcircuits take mult as a parameter of the model, not as a count of instances, so a bench load written with mult did not multiply. Loads and consumers are written as separate instances.

No short pfet_01v8_lvt
   The kit has no pfet_01v8_lvt model at L = 0.15 um, so the follower uses L = 0.35 um.

Reference current of the testbench
   The first system reference gave 7.6 uA instead of 20 uA. Its amplifier was an unbounded linear gain, so the operating point settled with the amplifier output at 308 V and the NMOS in triode, and the PMOS mirror (W = 8, L = 2) was too weak for 20 uA anyway. The amplifier output is now clamped to the rails and the mirror devices are W = 40, L = 1.

Encoder
-------

Ports reordered by Yosys
   Reading the Liberty cells before synthesis reordered the module's ports (D1 came first). The cells are now read after synthesis, just before buffer insertion.

Undriven outputs after buffer insertion
   insbuf with no pin directions left all seven outputs undriven. It now runs after opt_clean -purge and the Liberty read.

Copied reset inverter
   abc with a delay target copied the PD reset inverter eleven times. Plain abc keeps one.

Setup slack of the outputs
   The routed encoder first had -0.064 ns of setup slack on D at ss_100C_1v60, because the flow buffered the output ports. With DONT_BUFFER_PORTS the registers drive the 20 fF loads directly, and the slack is +0.061 ns.
