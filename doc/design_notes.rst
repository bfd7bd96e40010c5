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

Wake boost
   The bias lines first settled 45 mV low after the boost. The boost units' source nodes carried the same names as the main diodes' source nodes, which joined them. They were renamed. The boost timer later ran 1.9 times longer at ss_cold than at ff_hot with a MIM capacitor, and a MOS gate capacitor cut that spread to 1.35. Full-size dummies on the pass switches overcorrected the release step, so they are half size.

IREF switch cut off at ss_cold
   The series switch on IREF (nfet_01v8 with its gate at VDDA) cut off at ss_cold, the pin rose to 1.65 V and the system's PMOS mirror went into triode, so the IP drew 14.8 uA instead of about 18 uA. The switch is now an nfet_01v8_lvt, W = 4 um, L = 0.5 um.

Power-down leakage of the boost
   Power-down current at ff_hot reached 9.7 uA with wide regular-Vt top switches and a power-down clamp across the VBP_THA boost cell. High-Vt switches and no clamp bring it to 3.4 uA.

Signal core
-----------

Fine MSB polarity
   F07 rises at -400 mV and falls at -200 mV, so the MSB comparator C15 must read it crossed, like C08 to C14, for C15 to be 0 over codes 0 to 15. The first top level crossed only C08 to C14, as the plan's Blocks text reads.

Hold node ran up to the supply
   The NMOS that pulls the sfth follower gate to its source in hold stopped conducting, so the gate bootstrapped up. It is a PMOS now.

Latch favoured its previous state
   A 4 mV input resolved the wrong way because S and R of the StrongARM drove the NAND set-reset latch directly, and a NAND input loads them differently in each latch state. Buffer inverters now sit between them.

Folder edge errors
   With W = 24 um, L = 0.5 um pairs the folder's systematic error was 2.3 mV rms, because the last in-range pair of each folder has a neighbour on one side only, and that neighbour's leftover current shifts its threshold. Pairs of W = 64 um, L = 0.35 um steer more sharply. The error is still 2.2 and 3.8 mV rms at ss_hot and ff_hot.

DC sweep stalled
   The folder's DC sweep stalled in gmin stepping once the sixteen sfth were loaded. The folder testbench uses a slow transient ramp instead.

Comparison in ngspice control
   A greater-than sign inside let is a file redirect in ngspice's control language, so the chain testbench's checks read false errors. It uses gt.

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
