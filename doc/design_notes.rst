Design notes
============

Failures met while the first cut was built, each with its symptom, cause and fix. Figures come from block testbenches on the schematic at the corner named.

Front end and bias
------------------

Track-return delay too slow
   The front track-and-hold's return to track came 1.8 ns after CKG fell at ss_hot. The delay chain used L = 0.5 um inverters. Minimum-length inverters with 4 fF trim capacitors give 0.31 to 0.52 ns over the four corners.

Hold node dragged by the follower
   A full-scale step 0.5 ns before the sampling edge moved the hold node by 60 to 140 mV while OP was still slewing, through the gate capacitance of the large pfet_01v8_lvt follower. Cross-coupled MIM capacitors (hold node P to ON, hold node N to OP) cancel most of the differential part, which leaves 6 to 25 mV. The rest is still open (case S1 of the design review).

Gain of the front end
   A steady input of -0.394 V and +0.394 V read codes 5 and 58 instead of 0 and 63, and the sine near fs/10 spanned codes 5 to 58. The front follower passes only 0.855 of the input to the ladder tops at tt, because its gm (9.2 mS) is not large against the 1.54 mS of output conductance of the follower, its source and the ladder sink. The ladder segment is now about 5.2 ohm at 2 mA, which puts the thresholds where the attenuated input crosses them at tt. The gain still moves with corner, so the match is exact at tt only.

Late full-scale step
   A full-scale step 0.5 ns before the sampling edge left the converter 8 to 11 codes short at every corner (latency misses 20 to 21 of 28). The far ladder taps were off by 41 to 51 mV per side 2.5 ns after the edge, because each string held about 4.2 pF behind 487 ohm. Two attempts have been made. The first moved the ladder to 2 mA a string and the folder pairs to W = 58 um, L = 0.2 um (11.6 um2, the 1.6 mV sigma budget), which cut the far-tap pair error at tt from -66 mV to +2.3 mV on the ladder testbench and left the whole converter 18 misses at tt. The second coupled each follower source gate to the opposite ladder top through 0.3, 0.5 or 1.15 pF, so that the falling top lends the rising one current. At 0.5 pF the latency bench passed at tt (0 misses), but the capacitors fed the common-mode rise of the tops at wake-up into VBP_THA, and wake-up took 47.3 ns at ss_cold, so the coupling was taken out again. The latency row stays open.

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

Folder pairs on a shorter segment
   With the ladder's segment cut to about 10.4 mV, the pairs of one folder sit closer together, and their neighbours' leftover current grows at the last in-range crossings. A copy of the folder testbench with 10.4 ohm segments gave 2.4 mV rms systematic error, up to 6 mV at the outermost crossings, which the folder testbench with its fixed 12.5 ohm stand-in ladder does not show. A larger follower gm, which would let the segment return towards 12.5 mV, is the likely cure. This is still open.

Testbenches
-----------

Simulation time
   The first latency run (176 ns of the whole converter) took 15.5 minutes, with the Sparse solver and a 20 ps maximum step. KLU and a 100 ps maximum step bring it to about 4 minutes, and the sine (720 ns) to about 18 minutes, because most steps are set by the local truncation error around the clock edges anyway.

Ramp time-out
   The ramp (1550 ns) ran 39 minutes at tt in one ngspice run and exceeded its 40-minute limit at ss_cold. The ramp command now runs it as three segments of 100 samples, each with its own warm-up, at the same time and one thread each.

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
