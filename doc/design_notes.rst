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
   A full-scale step 0.5 ns before the sampling edge left the converter 8 to 11 codes short at every corner (latency misses 20 to 21 of 28). The far ladder taps were off by 41 to 51 mV per side 2.5 ns after the edge, because each string held about 4.2 pF behind 487 ohm. Two attempts have been made. The first moved the ladder to 2 mA a string and the folder pairs to W = 58 um, L = 0.2 um (11.6 um2, the 1.6 mV sigma budget), which cut the far-tap pair error at tt from -66 mV to +2.3 mV on the ladder testbench and left the whole converter 18 misses at tt. The second coupled each follower source gate to the opposite ladder top through 0.3, 0.5 or 1.15 pF, so that the falling top lends the rising one current. At 0.5 pF the latency bench passed at tt (0 misses), but the capacitors fed the common-mode rise of the tops at wake-up into VBP_THA, and wake-up took 47.3 ns at ss_cold, so the coupling was taken out again.

   The testbenches first placed the step 0.5 ns before the clock source's edge, which reached CKG 0.37 ns (tt) to 0.44 ns (ss_hot) later. With the step 0.5 ns before the measured CKG edge, the ladder testbench reads 18.7 mV at tt and 54.8 mV at ss_hot, and the latency bench misses 20 of 26 levels at tt, each by one to four codes towards the previous level, while every level reads its ideal code once settled.

   A third attempt tried three cures on the ladder testbench (ladder_block, step 0.5 ns before the CKG edge). A common gate node for both follower sources, tied to VBP_THA through 1 kohm and coupled to both ladder tops through 0.45 pF each, was meant to answer the dip in common mode that the unequal slew of the two tops makes. The node moved by only 7 mV, because it carries 4.8 pF of source gates, and the error went from 18.6 to 16.9 mV at tt. A larger coupling capacitor loads each top with its full value for a differential signal, so it slows the tops as much as it helps them. Hold capacitors of 0.58 pF instead of 0.3 pF cut the drag of the hold nodes but slowed their acquisition in the 0.5 ns before the edge, and the error rose to 23.7 mV at tt and 56.4 mV at ss_hot. Larger cross-coupled capacitors (0.4 pF) raised it to 43.1 mV at tt. Holding the sfth 0.41 ns (tt) to 0.55 ns (ss_hot) later, by taking the hold edge from its own delayed clock, would read the ladder at 2.9 ns (tt), which the ladder testbench puts near 9 mV, and at 3.05 ns (ss_hot), near 38 mV. None of the three reaches 3.75 mV at tt.

   The settling budget below splits the error of the worse end pair at ss_hot into its terms, from the same testbench read 2.5 ns after the edge (schematic). The front track-and-hold takes its sample while the tops are still moving, so the cross-coupled capacitors and the follower's gate capacitance leave the held difference 16.9 mV off, and it stays there for the whole hold phase. The tops then settle with a time constant near 0.85 ns, set by the string capacitance of about 8 pF against the follower's 1/gm, and the far tap lags its top through the string resistance. The folder adds its own delay after that, which this testbench does not include.

   .. list-table::
      :header-rows: 1
      :widths: 40 20 40

      * - Term
        - Error at 2.5 ns, ss_hot
        - What sets it
      * - Sample taken while the tops move (acquisition and drag of the hold nodes)
        - −16.9 mV
        - (50 ohm + Ron) against the hold, cross-coupled and gate capacitance, and the motion of the tops
      * - Settling of the tops after the slew of the rising side
        - −19.8 mV
        - about 8 pF per top against 1/gm of the follower, and 1.3 mA of spare source current while slewing
      * - Far tap behind its top
        - −17.6 mV
        - 39 segments of 5.2 ohm against the distributed gate load of the folder pairs
      * - Folder and interpolation
        - not in the figure
        - time constant 0.44 ns (folder_block, ss_hot, schematic), against 0.3 ns in the plan
      * - Worse end pair, total
        - −54.4 mV
        - against 3.75 mV (0.3 LSB)

   At ss_hot with 45% and 55% CLK duty, the ends of the pin table's range, the latency bench misses 20 of 26 levels at both, and reads one static miss at 45% and none at 55% (latency, schematic with the extracted folder array). The ladder testbench reads its end pairs 2.5 ns after the edge whatever the duty (54.1 mV at both), although at 45% duty the sfth holds 0.25 ns sooner, where the error is larger.

   Reaching 3.75 mV at ss_hot needed the error cut about fifteen times, with the time constant of the tops and the string roughly halved, the sample taken with the tops at rest and a later hold edge. The first front end had no room for that (28.2 mW of the 30 mW budget spent at tt, 18 mV of tail headroom at ss_cold), so the front end was revised (Front end, second revision).

Front end, second revision
   The first front end missed the latency row at every corner because a full-scale step 0.5 ns before the sampling edge was still settling when the sfth held (Late full-scale step). The revision adds the acquisition of the hold node as a budget term of its own, holds the sfth a delay Δ after CKG falls, drives each ladder top from a follower with local feedback and lightens the hold nodes. The tables below give its budget, the parts of each node and the attempts. Figures are from block testbenches on the schematic with the extracted folder array, at ss_hot unless another corner is named.

   Settling budget for the full-scale step 0.5 ns before the edge, at ss_hot. The plan's column is the revised plan's estimate. The sfth holds at the fall of CKD, 3.69 ns after the edge at 50 % duty (ladder_block, tread_ns).

   .. list-table::
      :header-rows: 1
      :widths: 34 16 16 17 17

      * - Term
        - Plan
        - 45 % duty
        - 50 % duty
        - 55 % duty
      * - Acquisition time constant of the hold node (tha_block, acq_tau_ps)
        - at most 75 ps
        - 52.5 ps
        - 52.5 ps
        - 52.5 ps
      * - Hold node at the sfth hold (ladder_block, err_hold_mv)
        - at most 2 mV (1 mV acquisition, 1 mV drag)
        - −2.20 mV
        - −2.08 mV
        - −2.27 mV
      * - Tops at the sfth hold (err_top_mv)
        - 0.1 mV
        - −1.45 mV
        - −1.53 mV
        - −1.73 mV
      * - Worse end pair at the sfth hold (late_step_ladder)
        - about 2.1 mV
        - 1.68 mV
        - 1.98 mV
        - 2.11 mV
      * - Folder time constant, extracted array (folder_block, small signal)
        - 0.54 ns
        - 0.56 ns
        - 0.56 ns
        - 0.56 ns
      * - Preamplifier time constant at the latch input (cmp_block, from the sfth's 1 kΩ stand-in; 0.34 ns driven directly)
        - 0.51 ns
        - 0.51 ns
        - 0.51 ns
        - 0.51 ns
      * - sfth hold to the fine latch edge (bias_block)
        - at least 0.8 ns
        - 1.44 ns
        - 1.19 ns
        - 0.94 ns

   The hold node and the ladder tops settle within the plan at every duty. The hold node's own error (acquisition and drag together, −2.1 to −2.3 mV) is now the largest term at ss_hot and sets the end-pair figure, because the tops follow it. At tt the end pairs read 1.18 mV, at ss_cold 1.24 mV and at ff_hot 1.68 mV.

   Capacitance on each node by part, from an operating point at ss_hot with the input at +FS, in fF. The string itself is the largest part of each top and cannot be cut at a fixed segment resistance, because a segment's stripe area follows 1/R. The front end's own part of each top fell from about 1.2 pF to 0.38 pF instead.

   .. list-table::
      :header-rows: 1
      :widths: 50 25 25

      * - Part
        - First front end
        - Revision
      * - Top: string poly, 39 segments
        - 3950
        - 4270 (22 stripes a segment)
      * - Top: folder pair gates (extracted)
        - 1580
        - 1500
      * - Top: ladder sink drain, tap wires, top wire
        - 520
        - 520
      * - Top: follower source or pull-up drain
        - 434
        - 206
      * - Top: follower junction and gate
        - 414
        - 47
      * - Top: pull-down drain
        - none
        - 26
      * - Top: cross-coupled capacitor
        - 334
        - 50
      * - Top: coarse preamp gates (estimate)
        - about 150
        - about 150
      * - Hold node: hold capacitor
        - 334
        - 334
      * - Hold node: cross-coupled capacitor
        - 334
        - 50
      * - Hold node: follower gate
        - 334
        - 39
      * - Hold node: samplers, dummies and wire
        - 60
        - 103
      * - Hold node, total
        - 1060
        - 530

   Each top is driven by a folded flipped-voltage follower. A small pfet_01v8_lvt follower (W = 20 µm, 0.3 mA) drives a folded cascode whose output XP is the gate of the top's pull-up (XIP), so the pull-up sits inside the loop and the rising top no longer slews on a fixed current. A pull-down (XGP) is driven from XP through 0.12 pF, so the falling top has a strong path too. XP is tied through 1.2 kΩ to a replica of the pull-up's gate voltage. There is no coupling between the two sides. Every current is mirrored from VBP_THA. The loop has 64 to 78 degrees of phase margin (broken-loop .ac on a copy of the netlist, cut at the pull-up gate and the coupling capacitor) and 5.1 to 7.6 % overshoot on a 10 mV step (follower_loop), which is the row follower_overshoot. Attempts on the follower, ladder_block at ss_hot, worse end pair in mV:

   .. list-table::
      :header-rows: 1
      :widths: 44 14 14 28

      * - Attempt
        - at 2.5 ns
        - at 3.5 ns
        - Outcome
      * - First front end
        - 54.2
        -
        -
      * - NMOS shunt follower with a mirror node
        - 11.1
        - 26.9
        - gain 0.65, hold node dragged 81 mV
      * - Folded loop beside a plain follower, 257 Ω to 1.2 kΩ at XP
        - 1.7 to 31
        -
        - slow or ringing tops, shared replica node moving
      * - Wider follower, 0.45 pF hold capacitor
        - 5.8
        - 4.2
        - acquisition 81 ps
      * - 60 µm sampler
        -
        -
        - rail step held 106 mV off through the follower gates
      * - 20 µm follower, pull-down driven through a capacitor
        - 0.07
        - 1.65
        - 1.68 mV at tt, rail step 7 mV
      * - Follower at L = 0.5 µm
        -
        -
        - 2.26 mV at tt at 2.5 ns, gain 0.85, not taken
      * - Pull-up W = 400 µm
        - 1.35
        - 2.01
        - overshoot 8.7 %
      * - As built (50 fF cross-coupled, 44 µm sampler, 21 stripes)
        - 1.37
        - 1.82
        - every margin positive

   Δ is made by two RC stages (res_high_po into gate capacitors) and three buffers after CKG, and the NOR with PD that drives CKD. Gate capacitors take back part of the slow drive at ss with their thicker oxide, so the delay spreads 1.25 : 1 from tt to ss against 1.5 : 1 for inverters with MIM trims. The front track-and-hold returns to track through an inverter, a short RC and a second inverter after CKD falls. The binding limit is the front track-and-hold's track window at ss_hot and 55 % duty, which leaves Δ at 0.93 ns at tt rather than 1.0 ns. The table gives the merged design (bias_block, schematic).

   .. list-table::
      :header-rows: 1
      :widths: 16 18 22 22 22

      * - Corner
        - Δ (rise, fall)
        - sfth hold to latch edge at 45, 50, 55 % duty
        - T/H track after HOLD
        - T/H track window at 45, 50, 55 % duty
      * - tt
        - 0.918, 0.930 ns
        - 1.70, 1.45, 1.20 ns
        - 0.24 ns
        - 1.47, 1.22, 0.97 ns
      * - ss_cold
        - 1.157, 1.151 ns
        - 1.46, 1.21, 0.96 ns
        - 0.31 ns
        - 1.15, 0.90, 0.65 ns
      * - ss_hot
        - 1.158, 1.165 ns
        - 1.44, 1.19, 0.94 ns
        - 0.30 ns
        - 1.14, 0.89, 0.64 ns
      * - ff_hot
        - 0.777, 0.802 ns
        - 1.86, 1.61, 1.36 ns
        - 0.20 ns
        - 1.66, 1.41, 1.16 ns

   The figures at 45 and 55 % duty at ss_hot were run (bias_block with duty 0.45 and 0.55), the others follow from the 50 % run by the shift of the CKG fall. The delay was first set with the first front end's samplers, where the window at ss_hot and 55 % duty read 0.68 ns. The 44 µm samplers load TRK more and delay the return to track by about 0.04 ns, so the window now reads 0.64 ns at ss_hot and 0.65 ns at ss_cold, at the plan's 0.65 ns and 0.01 ns under it at ss_hot. That is still 12 acquisition time constants at ss_hot.

   Attempts on the delay (bias_block, schematic): six inverters with MIM gave 1.76 ns at tt and 2.66 ns at ss_hot; an RC with MIM 1.35 and 1.83 ns; RC stages with gate capacitors were trimmed from 1.31 and 1.62 ns down to 0.93 and 1.16 ns. A T/H return through two plain inverters came 0.134 ns after the sfth's HOLD at tt, under the 0.15 ns needed, and MIM trims on it left the track window at ss_hot and 55 % duty at 0.54 to 0.64 ns, so the return uses a short RC with gate capacitors.

Latency on the revised front end
   With the revised front end and 18 um sampler dummies the latency testbench missed 5 of 26 levels at tt, none at ss_cold, 2 at ss_hot and none at ff_hot, each by one code (latency, schematic with the extracted folder array), against 17 to 20 before. At tt the misses are the full-scale steps to ±0.394 V and the steps to ±0.206 V. A run that saved the folding signals showed that the end pairs have settled to 1.3 mV when the sfth holds, while F06 is still 1.4 mV short of its settled value, which lies only 1.3 to 1.5 mV from its crossing at ±0.394 V. The folding signal crosses at about 0.24 V/V there, so the folder's own lag after a full-scale swing, referred to the input, exceeds the 6.25 mV between the level and its edge. At ss_hot the two misses are the steps to ±0.306 V, whose settled codes lie one code outward (follower gain moves with corner). Three attempts were made on copies of the revised front end (schematic, extracted folder array):

   .. list-table::
      :header-rows: 1
      :widths: 34 22 44

      * - Attempt
        - latency misses, tt and ss_hot
        - Other figures
      * - As built (Δ 0.93 ns at tt, follower W = 20 µm, L = 0.35 µm, 21 stripes)
        - 5 and 2
        - late_step_ladder 1.18 (tt) to 1.98 mV (ss_hot), overshoot 5.1 to 7.6 %
      * - Δ about 0.16 ns longer (XER1 and XER2 at L = 10.5 µm)
        - 6 and 2
        - The same levels miss at tt. The T/H track window at ss_hot and 55 % duty falls from 0.64 to 0.45 ns and the preamps' time after the sfth holds from 0.94 to 0.74 ns, both under the plan's 0.65 and 0.8 ns.
      * - Follower W = 42 µm, L = 0.5 µm, segment of 20 stripes at L = 0.63 µm
        - 3 and 6
        - Gain 0.86 (tt), 0.79 to 0.89 over the corners. The larger gate drags the hold node, late_step_ladder 9.51 mV at ss_hot, overshoot 9.97 % at ss_hot.
      * - The same with 100 fF cross-coupled capacitors
        - 0 and 0 (6 static misses at ss_hot)
        - follower_overshoot 11.1 % at ss_cold and late_step_ladder 3.96 mV (ss_cold) and 6.47 mV (ff_hot), both rows missed, acq_tau_ps 65.5 at ss_hot
      
   With the final 12 um dummies (held gain below the tracking gain) the whole signoff run reads 0, 2, 4 and 0 misses at tt, ss_cold, ss_hot and ff_hot. Each remaining miss lies on a level whose settled code is one code outward of its ideal code or reads over-range, because the front end's gain is 1.6 % (ss_cold) and 3.5 % (ss_hot) above the tt calibration, while the late reading gives the ideal code.

   The last attempt shows that a follower with more gain and a cancelled gate drag can clear the latency row, but its loop needs compensation for the larger gate before it can be taken, and late_step_ladder must be met at ff_hot with it. The folder's time constant (0.56 ns at ss_hot on the extracted array) is the other lever that the plan names. The row stays open with the figures of the design as built.

Power-down of the feedback follower
   The pd testbench stopped finding its operating point at tt, and ran for minutes on a transient one, once the tops were driven by the feedback follower. Its bias and loop nodes (NB, VCN, VA, VR, VG and the loop nodes XP and XN) had no path to a rail with VBP_THA at VDDA. lodex_tha now takes PD and clamps each of them to the rail that turns its devices off. The folded nodes DP and DN go to VDDA rather than VSS, because with them at VSS the tops sat near 0.45 V and the two 340 um pull-ups leaked 3.5 uA each at ff_hot. From the clamped state NB, about 2 pF of gate on 50 uA, took wake to 52.3 ns at ss_cold, so a local RC timer (23 kohm into 0.8 pF of gate, as in lodex_bias) joins a scaled copy of each bias branch for about 11 ns after PD falls. Wake is 27.3 ns at ss_cold and pd reads 0.98 uA at tt and 3.68 uA at ff_hot (wake and pd, schematic with the extracted folder array).

Follower gain moves with corner
   The feedback follower passes 0.803 of the input to the tops at tt, 0.841 at ss_cold, 0.832 at ss_hot and 0.724 at ff_hot (tha_block, schematic). The small follower's own gm·ro sets it, because its drain sits on the fixed folded-cascode node while its source moves with the signal, and the loop does not correct that. The ladder segment (21 stripes) is calibrated to the tt gain, so the thresholds scale with corner by up to −10 % and +5 %. At ss_hot the latency testbench reads OVR at ±0.394 V, inside full scale, and it shows 5 static misses at tt and 8 at ss_hot, each one code. The first front end moved less with corner. A longer follower was tried as an attempt on the latency row (below); the cure is open.

Held gain below the tracking gain
   A whole signoff run on the revised front end read model_agreement_share at 20.8 % (tt) and 45.8 % (ff_hot), against 8.7 % and 3.8 % with the first front end (ramp, schematic with the extracted folder array). The transistors' code edges lay further out than the model's, which takes its static edges from the folder array testbench with the front track-and-hold tracking. The held gain was lower than the tracking gain, because the sampler's dummies, sized at 18 um for a pedestal near zero, took back more than the signal-dependent part of the switch's channel charge. The table gives the ratio of the transistors' edges to the model's, fitted over edges 2 to 62 of the ramp, for two dummy widths (ramp in a whole signoff run, schematic with the extracted folder array), with the share of differing samples.

   .. list-table::
      :header-rows: 1
      :widths: 20 20 20 20 20

      * - Dummy width
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
      * - 18 um
        - 1.016, 20.8 %
        - 1.008, 17.4 %
        - 1.013, 17.0 %
        - 1.030, 45.8 %
      * - 8 um
        - 0.989, 20.1 %
        - 0.980, 29.2 %
        - 0.986, 20.8 %
        - 0.995, 9.4 %

   The ratio moves by about 0.27 % a micrometre at every corner, so no width zeroes it at all four. The dummies are now 12 um, which leaves about 1 % at ss_cold and ff_hot by interpolation. tha_block at tt read a held gain of 0.803, 0.809, 0.815 and 0.818 for 18, 14, 10 and 8 um, and the common-mode pedestal moved from about −3 to −58 mV, which only lowers the ladder's common mode. late_step_ladder read 2.37 mV at ss_hot and 2.62 mV at ff_hot with 8 um dummies (ladder_block, schematic).

Wake-boost copies in the headroom reading
   The ramp read about -200 mV of margin at every corner on the front end's wake-boost copies (XB1B, XB3B, XB7B), whose gates sit on VBP_THA. Once awake their drain switches are open, so they carry no current and sit at Vds = 0. The headroom reading leaves out a device whose drain meets nothing but a switch gated by BOOST or BOOSTB, as it leaves out the bias block's own boost cells.

Fine preamp tail read while its sfth tracked
   The ramp at ss_cold read −14.1 mV of margin on the fine preamp tails. The reading came just before CKG falls, which with the revised timing is 1.3 ns after each sfth returns to track and 0.93 to 1.17 ns before it holds, when the sfth output is still low after its return to track. The same tails read 63.0 mV at the fall of CKD, where the sfth holds, and 161 mV before CKG rises, where the fine latch decides (ramp, ss_cold). A fine preamp works on a held sample only between those two edges, so its tail is now read at both and not while its sfth tracks. The other always-on sources are still read before both CKG edges. The disturbance behind the low reading is the one described under Return to track of the sfth.

Noise band of the lighter hold node
   The noise deck of the model stopped at tt with the band check: 6.8 % of the front hold node's noise lay above 100 GHz, against 5 %. The lighter hold node halves the total while the floor above 100 GHz, which the kit's parasitic source and body resistances of the 44 um sampler leave through its capacitances, stays. That floor falls only as 1/f up to about 1 THz. The band now runs to 10 THz, where 3.6 % lies above it, and the estimate counts the floor (0.146 mV rms on the front hold node at tt against 0.127 mV to 100 GHz).

Wake reading on a code boundary
   At ss_hot and PD phase 0.25 the wake testbench reads 36.0 ns, because the settled input lies on the boundary between codes 55 and 56, D alternates between them each period, and each change passes through code 48 for about 0.1 ns while the register bits switch. The figure counts those passes as departures. Within the valid window of each sample D stays within 1 LSB from about 24.8 ns after PD falls (wake, schematic with the extracted folder array). The testbench still reads D continuously, as the wake row defines it.

KLU at the loop resistors
   With the n-well of the two 1.2 kohm loop resistors tied to VSS, KLU stopped at the first time point of tha_block. The n-well is tied to VDDA.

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

Power-down reading held a charge current
   The pd bench read 3.65 uA at tt 50 ns after PD. Floating nodes keep charging from VDDA below threshold, so that current falls as 1/t (about 180 uA·ns at tt) and not exponentially. The bench now reads four periods from 200 ns after PD and prints a window from 100 ns beside it (0.92 and 1.84 uA at tt, 12.6 and 13.6 uA at ff_hot, schematic), so the difference of the two readings shows the part that is still charging. A reading settled to the leakage alone, a few tens of nA at tt, would take far longer than CI allows, because the running clock sets the time steps.

Driver pull-ups leaked in power-down
   At ff_hot the bias block drew 3.35 uA in power-down, 2.9 uA of it through the regular-Vt pull-ups of the CKG, CKGB and BOOST drivers, whose outputs sit low through power-down. They are now hvt and slightly wider (W = 64, 32 and 20 um), which brings the block to 0.44 uA at ff_hot and delays the three edges by about 15 ps at ss_hot and ff_hot. The leakage of the other blocks at ff_hot (about 12 uA in all) was split by block later (comparator pull-ups leaked in power-down).

Power-down leakage of the boost
   Power-down current at ff_hot reached 9.7 uA with wide regular-Vt top switches and a power-down clamp across the VBP_THA boost cell. High-Vt switches and no clamp bring it to 3.4 uA.

Signal core
-----------

Fine MSB polarity
   F07 rises at -400 mV and falls at -200 mV, so the MSB comparator C15 must read it crossed, like C08 to C14, for C15 to be 0 over codes 0 to 15. The first top level crossed only C08 to C14, as the plan's Blocks text reads.

Well junction of the sfth follower
   With the kit's p-well to deep n-well junction on each hold node, the sfth and folder testbenches stopped at their operating point with a singular matrix, and the sine stopped at 2.3 ns with its time step too small. The kit's subcircuit for that junction gives a series resistance of about 20 pOhm at an area of 50 um2, so ngspice meets an internal node of near-infinite conductance. The junction is now a diode model in lodex_sfth with the kit's junction parameters (including its corner switches) and no series resistance. It gives 23 fF at 0.8 V of reverse bias and 26 fF at 0.35 V, and the sfth testbench runs again.

Hold node ran up to the supply
   The NMOS that pulls the sfth follower gate to its source in hold stopped conducting, so the gate bootstrapped up. It is a PMOS now.

Latch favoured its previous state
   A 4 mV input resolved the wrong way because S and R of the StrongARM drove the NAND set-reset latch directly, and a NAND input loads them differently in each latch state. Buffer inverters now sit between them.

Folder edge errors
   With W = 24 um, L = 0.5 um pairs the folder's systematic error was 2.3 mV rms, because the last in-range pair of each folder has a neighbour on one side only, and that neighbour's leftover current shifts its threshold. Pairs of W = 64 um, L = 0.35 um steered more sharply and left 2.2 and 3.8 mV rms at ss_hot and ff_hot with a stand-in ladder of 12.5 ohm segments. The pairs were later cut to W = 58 um, L = 0.2 um to lighten the ladder (late full-scale step).

DC sweep stalled
   The folder's DC sweep stalled in gmin stepping once the sixteen sfth were loaded. The folder testbench uses a slow transient ramp instead.

Comparison in ngspice control
   A greater-than sign inside let is a file redirect in ngspice's control language, so the chain testbench's checks read false errors. It uses gt.

Folder pairs on a shorter segment
   With the ladder's segment cut to about 10.4 mV, the pairs of one folder sit closer together, and their neighbours' leftover current grows at the last in-range crossings. A copy of the folder testbench with 10.4 ohm segments gave 2.4 mV rms systematic error, up to 6 mV at the outermost crossings. The folder testbench now drives the folder from the ladder as built and shows the same at tt (2.1 mV rms, 3.6 mV at most). A larger follower gm, which would let the segment return towards 12.5 mV, is the likely cure. It is a partial one: at ff_hot a front-end gain of 0.92 instead of 0.835, with the segment scaled to match, leaves 3.83 mV rms instead of 5.34 mV (folder testbench with ideal taps, below). This is still open.

Folder tails out of saturation at ff_hot
   Driven from the front end and ladder as built, every folder tail sat below saturation at ff_hot. The folder testbench read a least Vds - Vdsat of -32.4 mV (folder_block, ff_hot, extracted array) and the ramp -40.0 mV (ramp, ff_hot, extracted array). The pair gate common mode there is about 0.66 V, and the lvt pair needs about 0.46 V of Vgs at 37.5 uA a side with 0.2 V of source-to-body bias, so the tail node sat near 0.21 V. The old tail (nfet_01v8, W = 25 um, L = 1 um) dropped 66 mV in its 1.0 kohm degeneration resistor (res_high_po, W = 1.41 um, L = 3.1 um) and kept 0.142 V of Vds against a Vdsat of 0.174 V. The systematic crossing error follows an S-shape over the input range, largest at the full-scale edges, and grew as the headroom shrank: 2.1, 3.9 and 7.0 mV rms and 3.6, 6.2 and 10.8 mV at most at tt, ss_hot and ff_hot (folder_block, extracted array). The ladder tops stay linear to 0.4 mV over the same ramp at ff_hot, so the error comes from the folder.

   Four tails were compared on the schematic, each with its bias units in lodex_bias changed alike. The current mismatch is the sigma of 200 mirrored units with the kit's mismatch models (operating point at tt, schematic), and the gate capacitance is that of one unit at ff_hot.

   .. list-table::
      :header-rows: 1
      :widths: 22 16 14 12 12 12 12

      * - Tail and degeneration
        - Least Vds - Vdsat, ff_hot
        - Crossing error rms, ff_hot
        - Folder time constant, ff_hot
        - Current mismatch
        - Gate capacitance
        - VBN_FOLD wake, ss_hot
      * - W = 25 um, 1.0 kohm (W = 1.41 um)
        - -32.8 mV
        - 7.05 mV
        - 0.315 ns
        - 0.83%
        - 0.14 pF
        - 17.5 ns
      * - W = 75 um, 1.0 kohm (W = 1.41 um)
        - 19.3 mV
        - 5.21 mV
        - 0.356 ns
        - 0.86%
        - 0.38 pF
        - not run
      * - W = 75 um, 0.5 kohm (W = 2.85 um)
        - 53.9 mV
        - 5.28 mV
        - 0.330 ns
        - 0.59%
        - 0.38 pF
        - 31.6 ns
      * - W = 50 um, 0.5 kohm (W = 2.85 um)
        - 36.4 mV
        - 5.48 mV
        - 0.310 ns
        - 0.62%
        - 0.26 pF
        - 20.2 ns

   The figures in the first three columns come from folder_block at ff_hot and the wake from bias_block at ss_hot, both on the schematic, with the boost cell as it then was. Three times the W/L brings Vdsat to 0.110 V, but the two drain strips of a three-finger tail load the tail node and slow the folder, and its gate load on VBN_FOLD nearly triples. The 0.5 kohm resistor of W = 2.85 um gives back 33 mV of Vds at ff_hot and matches better than the 1.0 kohm resistor of W = 1.41 um, whose contact heads set most of the tail's mismatch. The tail is now W = 50 um, L = 1 um in two fingers with the drain between them, on 0.5 kohm (res_high_po, W = 2.85 um, L = 3.1 um). XDF1 to XDF3 and the eighteen units of the VBN_FOLD boost cell are the same device and resistor, so the mirror ratio is unchanged.

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20 20

      * - Figure (extracted array unless marked)
        - Bench and corner
        - Before
        - After
      * - Least Vds - Vdsat of a folder tail
        - folder_block, tt, ss_cold, ss_hot, ff_hot
        - 30.0, 98.0, 22.1, -32.4 mV
        - 98.8, 162.2, 93.9, 38.4 mV
      * - Least Vds and Vdsat of a folder tail
        - folder_block, ff_hot
        - 0.142 V, 0.174 V
        - 0.171 V, 0.132 V
      * - Crossing error rms
        - folder_block, tt, ss_cold, ss_hot, ff_hot
        - 2.10, 0.84, 3.86, 7.02 mV
        - 2.04, 0.94, 3.69, 5.45 mV
      * - Crossing error at most
        - folder_block, tt, ss_cold, ss_hot, ff_hot
        - 3.56, 1.47, 6.21, 10.82 mV
        - 3.46, 1.60, 5.96, 8.55 mV
      * - Folder time constant at the F08 crossing
        - folder_block, tt, ss_cold, ss_hot, ff_hot
        - 0.415, 0.454, 0.538, 0.402 ns
        - 0.420, 0.462, 0.543, 0.394 ns
      * - Tail output resistance at a tail node of 0.209 V, with its resistor (schematic)
        - operating point, ff_hot
        - 11.1 kohm
        - 33.8 kohm
      * - Extracted wiring on a tail node
        - lodex_folder extraction
        - 27.3 fF
        - 28.3 fF
      * - Folder pair offset, sigma of 30 samples (schematic)
        - pair_offset, tt and ff_hot
        - 4.91 mV, 5.52 mV
        - 4.68 mV, 5.14 mV
      * - Slowest bias line (schematic)
        - bias_block, tt, ss_cold, ss_hot, ff_hot
        - 15.4, 18.2, 19.7, 9.3 ns
        - 15.4, 18.2, 19.7, 16.4 ns

   The tail node keeps one drain strip of 25 um, so only the doubled gate overlap adds to it, and the folder time constant moves by less than 2% at every corner.

   The VBN_FOLD line now sits 94 mV lower (0.72 V at tt), which raised the current of the PMOS that feeds it (XPFLD) by 1.2% through its output conductance (operating point, tt, schematic). The folder outputs fell by 3.5 to 4.6 mV, and the fine comparators' preamp tails, fed through the sfth, lost 2.5 mV of margin at ss_cold (17.9 against 20.4 mV in the ramp at ss_cold, extracted array). Making XPFLD 0.5 um narrower (W = 40.5 um) brought the line current back to within 0.1% of its old value at tt and the folder outputs to within 1.1 mV at every corner (folder_block, extracted array), and the ramp at ss_cold then read 20.5 mV, again on a fine comparator's preamp tail. That trim was tried in a copy and is not in this tree.

   The gate load of VBN_FOLD grew from about 6 pF to about 11 pF (43 units), and with the old boost cell the line came within 2% only after 20.2 ns at ss_hot and 20.5 ns at ss_cold (bias_block, schematic). The line's three diodes settle the error that the boost leaves with a time constant of about 5 ns, so the feed resistor of the fold boost cell was shortened from L = 12.23 um to 10 um (0.77 to 0.64 kohm at 1 mA, tt), which centres the cell current between the supply ends. At the end of the boost the line current now stands 8% low at ss_cold, 7% high at tt, 2% high at ss_hot and 20% high at ff_hot, and VBN_FOLD settles within 2% in 11.8, 15.5, 9.6 and 16.4 ns at tt, ss_cold, ss_hot and ff_hot (bias_block, schematic). VBP_THA stays the slowest line at tt, ss_cold and ss_hot, and VBN_FOLD is now the slowest at ff_hot.

   In the whole converter the folder tails now keep at least 36.0 mV at ff_hot, where they read -40.0 mV before, and the ramp's INL and DNL at ff_hot fell from 1.47 and 0.50 LSB to 1.11 and 0.26 LSB (ramp, ff_hot, extracted array). The row tail_headroom still misses at ff_hot, at -30.1 mV, on the preamp tail of a coarse comparator, which the folder tails had hidden. The coarse comparators read the ladder at the same common mode as the folder pairs, and their preamp tail (nfet_01v8, W = 16.7 um, L = 0.5 um, 100 uA) falls to 0.126 V of Vds against a Vdsat of 0.169 V, also near their own thresholds. The fine comparators use the same cell but read the sfth outputs, and keep 274 mV there. The preamp was resized (preamp tails at a low common mode, below).

   With the folder tails saturated over the whole ramp at every corner, the folder testbench's crossing error at ff_hot fell only from 7.0 to 5.5 mV rms. The tail of W = 75 um on 0.5 kohm, with 17 mV more margin, leaves the same error on the schematic, so the rest has another cause. It lies at the ends of the folders (crossing error at the ends of the folders, below).

Preamp tails at a low common mode
   The coarse comparators' preamp tail left saturation at ff_hot (-30.1 mV, ramp, extracted array), and the fine comparators' tails kept only 16.6 mV at ss_cold, where the sfth outputs sit lowest. The tail node sits one pair Vgs below the input common mode, so both the pair's Vgs and the tail's Vdsat had to fall. An operating-point sweep of the preamp alone at ff_hot (input common mode 0.65 V, 100 uA) gave -24 mV of tail margin as built, +7 mV with the pair doubled to W = 48 um, +9 mV with the tail doubled to W = 33.4 um at the same current, and +42 mV with both. At ss_cold the same pair of changes moved the margin at 0.65 V from -57 to -14 mV. The pair is now W = 48 um (nf = 8) and the tail W = 33.4 um (nf = 2), and the VBN_PRE line runs at 3 uA/um, so its diode (XDP1) and the boost cell's diode (XBPD) doubled in width as well. The block testbenches that copy a tail or the line diode follow.

   The ramp at the ends of the input common-mode range (make sweep-cm, extracted array) now reads 17.8 and 51.3 mV of least tail margin at ff_hot with vcm = 0.375 and 0.425 V, both on a folder tail, and 69.4 and 68.7 mV at ss_cold, on a fine comparator's preamp tail. The comparator testbench gives a preamp gain of 3.24, 3.84, 3.36 and 2.63 at tt, ss_cold, ss_hot and ff_hot and Q 0.45, 0.63, 0.59 and 0.38 ns after the clock edge (cmp_block, schematic), within the 0.3 to 1.0 ns that the encoder allows. The VBN_PRE line, with twice the gate area, settles within 2% in 14.6 ns at ss_hot against 13.8 ns before, and the slowest line is still VBP_THA at 19.7 ns (bias_block, schematic). The comparator offset fell from 4.54 to 3.93 mV at tt (cmp_offset, 30 samples, schematic). The loads were then doubled and the latch pairs enlarged for offset (comparator offset set by the latch), which raised the preamp gain to 6.0 at tt.

Crossing error at the ends of the folders
   At ff_hot the folder testbench reads 5.48 mV rms of crossing error and 8.59 mV at most, at +400 mV, on the extracted array and on the folder schematic alike (folder_block, ff_hot). The error is not spread over the range. Against the zero crossings of the pair gates, P(k) - N(39-k), the crossings of pairs 4 to 7 lie 16.8, 15.8, 13.7 and 9.7 mV high and those of pairs 35 to 32 as much low, while every pair from 8 to 31 lies within 2.3 mV (input-referred, a copy of folder_block at ff_hot that saves every tap, folder schematic). Pairs 4 to 7 are the first pairs of folders 4 to 7 and pairs 32 to 35 the last pairs of folders 0 to 3, which have a neighbour on one side only. The straight-line fit of the post script spreads their shift into the S-shape over the whole range. Pair 4 is shifted by 2.7, 6.1, 11.6 and 16.8 mV at ss_cold, tt, ss_hot and ff_hot, the same order as the rms error (0.94, 2.04, 3.70 and 5.48 mV).

   The gate crossings lie on a straight line to 0.035 mV rms (0.085 mV at most) at every corner, and the ladder tops are linear to 0.33 mV over the range at ff_hot, so the front end and the ladder add little, whatever their gain (0.835 at ff_hot) and common mode: ideal taps at the same values leave 5.34 mV rms against 5.48 mV. The parts of the error were split by copies of the folder testbench at ff_hot with the folder schematic, in which ideal sources replace the front end and the ladder at the values that the front end gives there: tops at 0.874 V, gain 0.835, segment 10.24 mV, pair gate common mode 0.675 V.

   .. list-table::
      :header-rows: 1
      :widths: 58 14 14 14

      * - folder_block at ff_hot
        - rms (mV)
        - Most (mV)
        - SNDR estimate (dB)
      * - Front end and ladder as built, extracted array
        - 5.48
        - 8.59
        - 31.34
      * - Front end and ladder as built, folder schematic
        - 5.48
        - 8.59
        - 31.34
      * - Same with high passives (ff_hot_passives_high)
        - 5.59
        - 8.79
        -
      * - Ideal taps, folder schematic
        - 5.34
        - 8.26
        - 31.56
      * - Ideal taps, every tail an ideal 75 uA source
        - 3.63
        - 5.85
        - 34.67
      * - Ideal taps, one more pair at each end of every folder (sixteen, tails as built)
        - 1.37
        - 2.05
        - 36.54
      * - Ideal taps, both
        - 0.12
        - 0.21
        - 36.96
      * - Ideal taps 60 mV higher (pair gates at 0.735 V)
        - 4.81
        - 7.51
        - 31.95
      * - Ideal taps 120 mV higher (pair gates at 0.795 V, as at tt)
        - 4.52
        - 7.10
        - 32.99
      * - Ideal taps with a front-end gain of 0.92 and the segment scaled to match
        - 3.83
        - 6.08
        - 34.62

   The rms and largest errors are those of post/folder.py over the 65 crossings. Each SNDR estimate is that of an ideal 6-bit quantizer whose 63 code edges are moved by the crossing errors of the run, fed with the input that the sine testbench at ff_hot applies (13 cycles in 128 samples, amplitude and phase fitted to its codes below). Ideal code edges give 36.94 dB on the same input.

   Each folder output is the alternating sum of five pair currents. At a crossing the steered pairs on either side cancel in pairs, except beside an end pair, whose nearest neighbour, 16 segments (164 mV at ff_hot) away at the gates, has no partner. Two properties of a steered pair then show. Its off device still conducts, because the pairs run in weak inversion (W/L = 290 at 37.5 uA a side, 29 mV below threshold at balance at ff_hot and 37 to 57 mV below at the other corners, gm/Id of 19.3 V^-1 at ff_hot, operating point of one pair, schematic). Its tail current also grows as it is steered further, because its tail node follows its higher gate and the tail has finite output resistance. The uncancelled current is about 2 (I_off + ΔI_tail), which shifts the end pair by that current over its transconductance. The two parts add. With ideal tails the off current alone leaves 3.63 mV rms, and one more pair at each end of every folder cancels the off current and turns the sign of the tail part, which leaves 1.37 mV rms of the opposite sign. At ss_hot the same runs give 3.63 mV rms with ideal taps and 2.74 mV with ideal tails as well, so the tail part is 0.9 mV there against 1.7 mV at ff_hot.

   The table gives one pair with its tail as built (biased by a tail unit at 75 uA, drains at 1.6 V), swept in DC at the pair gate common mode and read at the neighbour's distance of 16 segments (schematic).

   .. list-table::
      :header-rows: 1
      :widths: 20 16 16 16 16 16

      * - Corner
        - Gate common mode, neighbour at
        - Transconductance at balance
        - I_off, of about 72 uA
        - ΔI_tail
        - 2 (I_off + ΔI_tail) / gm, at the gates
      * - ss_cold
        - 0.919 V, 174.5 mV
        - 0.966 mS
        - 0.43 uA
        - 0.38 uA
        - 1.7 mV
      * - tt
        - 0.796 V, 169.8 mV
        - 0.829 mS
        - 1.10 uA
        - 0.50 uA
        - 3.9 mV
      * - ss_hot
        - 0.792 V, 170.3 mV
        - 0.708 mS
        - 2.12 uA
        - 0.53 uA
        - 7.5 mV
      * - ff_hot
        - 0.675 V, 163.8 mV
        - 0.690 mS
        - 2.56 uA
        - 0.81 uA
        - 9.8 mV

   Referred to the input through the front-end gain, these come to 1.9, 4.5, 8.7 and 11.7 mV, each about 1.4 times below the shift of pair 4 above, so the estimate follows the corners. The error is largest at ff_hot for three reasons. At 85 C the off device carries 3.5% of the tail current at the neighbour's distance, against 1.5% at tt and 0.6% at ss_cold, which corresponds to a subthreshold slope factor of 1.6 at L = 0.2 um. At ff_hot the pair gates sit at 0.675 V against 0.79 V at ss_hot, so the tail keeps only 37 mV above saturation and its current grows by 0.81 uA against 0.53 uA. The segment is also 3.8% shorter at ff_hot (10.24 against 10.64 mV at ss_hot) and the front-end gain lower (0.835 against 0.857), which brings the neighbour closer and the error referred to the input larger. The low passives of ff_hot do not add to it, since high passives give 5.59 mV.

   The sine testbench at ff_hot was run once more on this tree and again read 31.19 dB (sine, ff_hot, schematic with the extracted folder array). With the input's amplitude, phase and offset fitted, the ideal quantizer with the static code edges of folder_block at ff_hot reproduces 126 of its 128 codes, and the other two lie 0.05 LSB from an edge. The static record reads 31.34 dB against the 36.94 dB of ideal edges, so the crossing error accounts for nearly all the loss at ff_hot, and the sfth disturbance and every other dynamic error for at most 0.15 dB. The fitted amplitude is 381.5 mV against the 377.6 mV applied, a 1% gain close to the +0.77% gain error that the ramp reads at ff_hot. No record was read at the other corners, so there the estimate is averaged over the input's phase, which moves it by up to 0.9 dB. It gives 36.2, 37.1, 34.2 and 32.2 dB at tt, ss_cold, ss_hot and ff_hot (folder_block at each corner, schematic) against the sine's 35.94, 36.33, 32.36 and 31.19 dB, so about 2 dB at ss_hot has another cause, most likely the late settling of the ladder there (late full-scale step).

   The cure is in the drawn array. One more pair at each end of every folder, sixteen pairs of W = 58 um, L = 0.2 um with their tails, takes every crossing inside full scale away from an end pair, and is expected to leave 1.37 mV rms and 2.05 mV at most at ff_hot with the tails as built (about 36.5 dB), and 0.12 mV rms with tails of high output resistance (a cascode), as in the table. The added pairs need taps eight segments beyond each end of both strings and 1.2 mA more (2.2 mW at 1.8 V), which the power budget (28.29 mW of 30 mW at tt) does not allow. With the front end as built and both strings lengthened so, the pair gates sit 68 mV lower (0.607 V), the folder tails fall 17.0 mV below saturation and the error is 2.72 mV rms and 4.48 mV at most, about 35.1 dB (copy of the folder testbench at ff_hot, folder schematic with the sixteen pairs added), so the front end would also have to raise its outputs by that much. A tail of high output resistance alone (a cascode) leaves the off-current part, 3.63 mV rms. Among the blocks that are not drawn, only the front end bears on the error: a higher pair gate common mode cuts the tail part, and a higher gain moves the neighbour further away, but the gain of 0.92 needed for 34.6 dB means cutting the output conductance that the follower, its source and the ladder sink put against its gm from 1.76 mS to 0.77 mS (gm 8.88 mS at ff_hot, operating point, schematic). Longer devices there would slow the settling that late_step_ladder already misses. No block was changed, and the folder change is not drawn.

   Three attempts at the convert row at ff_hot are recorded. The folder tails were widened to W = 50 um on 0.5 kohm, which left the sine at 31.19 dB (sine, ff_hot, extracted array). The comparator preamps were resized so that the coarse comparators' tails stay saturated (preamp tails at a low common mode, above), and the sine then read 31.31 and 31.77 dB at an input common mode of 0.375 and 0.425 V (make sweep-cm, ff_hot, extracted array). The added end pairs were tried only in copies of the folder testbench, with the figures above. They are not built, because they break the active-power limit and need a front end with a higher output common mode, so the row stays open at ff_hot.

Return to track of the sfth
   sfth_block reads one to four of its 192 bits wrong at every locked corner and at every crossed corner except the fast and cold ones (crossed-corner runs, schematic with the extracted folder array). Every wrong bit belongs to a sample 0.24 to 0.5 LSB from its threshold in the outer part of the range. The sfth itself follows and holds, within 0.3 mV of the folding signal at the hold edge. When the sfth returns to track after a rising CKG edge, the gate charge of every follower is dumped onto the folding outputs, a dip of 0.11 V on each side, and its differential part, which depends on the sample held before, has not died out at the hold edge about 2.2 ns later. Held in track on a slow ramp at tt, F04 and F00 read -4.3 and -5.7 mV at two failing samples, and clocked they read +3.2 and +0.6 mV. The cure changes the switching or the timing of the sfth and is still open.

   At ff_hot the three wrong bits belong to samples 0, 7 and 8 (sfth_block at ff_hot, top = 0.926 V, extracted array), each beside the crossing of an end pair (crossing error at the ends of the folders, above). A copy of the testbench on a slow ramp with every sfth held in track puts those crossings 3.6 to 6.3 mV inside the ideal edges: F14 at -308.7 mV for sample 0 at -306.3 mV, F04 at 356.2 mV for sample 7 at 356.3 mV, and F00 at 308.9 mV for sample 8 at 306.3 mV. Of their 6.2 mV of margin, samples 0 and 8 keep 2.4 and 2.6 mV, and sample 7 lies 0.1 mV beyond its crossing, so it is wrong from the folder alone. Clocked, the folding signals at the hold edge differ from their static values by 1.42 mV rms over all 192 signals and samples, and the held values at the decision by 2.33 mV rms (differential, at the folder outputs). For samples 0 and 8 the held values of F14 and F00 move by -2.31 and +2.95 mV against static levels of +1.75 and -1.89 mV, which turns them. The testbench places its samples against ideal thresholds, so at the hot corners it reads the end-pair error as well as the sfth. In the whole converter the disturbance costs at most 0.15 dB at ff_hot (sine, ff_hot, schematic with the extracted folder array).

Offset budget taken per pair
   The folder pair deck gave 3.25 mV of sigma at tt against the 1.6 mV budget (30 samples, schematic). The kit applies its Vth mismatch coefficient to each device, so a pair of W·L = 11.6 um2 comes to 2.27 mV between its two devices where the plan took 1.6 mV, and the contact heads of the res_high_po loads and tail resistors add 1.5 to 1.7 mV. Runs with one mismatched group at a time gave 2.65 mV for the pair, 1.46 mV for its loads and 1.65 mV for the steered tails.

   Three resizings were simulated in copies of the pair testbench, each over 30 samples at tt and ff_hot (pair_offset, schematic, sigma referred to the converter input). The committed testbench and lodex_folder keep the sizes as built. Each resistor was scaled in W and L together, with L a little longer than the plain ratio, because the contact head's resistance falls as 1/W and the resistance must stay the same. The third attempt also gives the three VBN_FOLD diodes and the eighteen fold boost units of lodex_bias the new tail device and resistor, to keep the mirror ratio. Without that change the tails of L = 2 um ran 25% above 75 uA, and the figures (1.32 and 1.45 mV) owed part of their gain to the higher gm.

   .. list-table::
      :header-rows: 1
      :widths: 10 22 20 20 16 12

      * - Attempt
        - Pair devices (nfet_01v8_lvt)
        - Loads (res_high_po)
        - Tail resistors (res_high_po)
        - Tail devices (nfet_01v8)
        - Sigma at tt, ff_hot
      * - As built
        - W = 58 um, L = 0.2 um, nf = 4
        - W = 2.85 um, L = 12.7 um
        - W = 2.85 um, L = 3.1 um
        - W = 50 um, L = 1 um, nf = 2
        - 4.68, 5.14 mV
      * - 1
        - W = 116 um, L = 0.4 um, nf = 8 (4 times the area)
        - as built
        - as built
        - as built
        - 3.31, 3.71 mV
      * - 2
        - as in attempt 1
        - W = 5.7 um, L = 26.63 um (4.2 times)
        - W = 5.7 um, L = 7.43 um (4.8 times)
        - as built
        - 2.56, 2.81 mV
      * - 3
        - W = 232 um, L = 0.8 um, nf = 16 (16 times)
        - W = 8.55 um, L = 40.59 um (9.6 times)
        - W = 8.55 um, L = 11.78 um (11.4 times)
        - W = 100 um, L = 2 um, nf = 4 (4 times)
        - 1.34, 1.47 mV

   Every sample draws the same random numbers whatever the sizes, because the devices keep their order in the deck, so the offset of a sample is a sum of parts that scale with their own groups. Further copies scaled one group at a time: the pairs at 4 and 16 times the area, then the loads, the tail resistors and the tail devices in turn on top of the 4-times pairs. The pair part follows 1/sqrt(W·L) to within 0.03 mV over the three pair sizes, and the parts below predict the third attempt to within 0.03 mV (pair_offset, 30 samples, schematic).

   .. list-table::
      :header-rows: 1
      :widths: 60 20 20

      * - Part of the offset
        - tt
        - ff_hot
      * - Pair devices
        - 3.06 mV
        - 3.19 mV
      * - Loads
        - 1.56 mV
        - 1.90 mV
      * - Resistors of the four steered tails
        - 0.83 mV
        - 0.92 mV
      * - Devices of the four steered tails
        - 1.16 mV
        - 1.35 mV
      * - Remainder of the fit
        - 0.22 mV
        - 0.29 mV
      * - Whole testbench as built
        - 4.68 mV
        - 5.14 mV

   The parts do not add as a root sum of squares, because over these 30 seeds the pair part is correlated with the rest (0.62 at tt, 0.65 at ff_hot). With the loads and tails as built, the sigma stays above 2.12 mV at tt and 2.45 mV at ff_hot however large the pairs are. The earlier estimate, pairs of twelve times the area with loads and tail resistors of six times, comes to 1.89 and 2.09 mV from the same parts (predicted, not simulated), because it resized the tail resistors alone while the steered tail devices by themselves give more than 1.1 mV.

   The cost falls on the ladder. Cgg of one pair device at its crossing is 46 fF as built, 184 fF in attempts 1 and 2 and 742 fF in attempt 3 (pair_offset operating points, tt, schematic). Every ladder tap drives exactly one pair gate, so each string carries 1.8, 7.4 and 29.7 pF of pair gates, against the 8 pF or so that each top carries today. With the pairs of a copy of lodex_folder resized, the ladder testbench reads 107.8 mV (pairs of attempts 1 and 2) and 279.8 mV (pairs of attempt 3) against 15.9 mV as built (ladder_block, tt, schematic folder). With the attempt 3 pairs the tops themselves are still 173 mV off 2.5 ns after the edge. With the extracted folder array as built it reads 18.2 mV (ladder_block, tt), and the limit is 3.75 mV.

   The larger devices load two more nodes, estimated from the same operating points and not simulated. The drain junction of a pair device grows from 10.9 to 43.6 fF at tt, and five drains sit on each folder output, which adds about 160 fF to the 101 to 116 fF of wiring behind the folder time constant of 0.43 ns. Tail devices of four times the area raise Cgg of a tail from 255 to 1030 fF (operating point of the pair testbench, tt, schematic), so the 43 units on VBN_FOLD go from about 11 pF to about 44 pF, on a line that its three diodes already settle with a time constant near 5 ns.

   The model's folder deck, forty separate crossing cells of pair 20 in one run, gives 2.6 to 3.9 mV of sigma referred to the input for the pair and its loads at tt, and 3.0 mV at the gates with the steered tails included in each of two samples (about 3.6 mV at the input). A 30-sample run of pair_offset with another seed (--seed 1000, tt, schematic) gave 3.19 mV, so the 4.68 mV of the row's seed lies high in the spread of a 30-sample estimate. The row keeps its seed and its figure.

   The limit can be met in the pair testbench, but only with sizes that put 30 pF of gates on each ladder string and make the late-step error at tt about 18 times larger, and the 4-times pairs of attempt 1 already make it about 7 times larger. The settling budget under Late full-scale step already asks for a lighter string than today's to reach 3.75 mV, so 1.6 mV per pair is out of reach with this front end and ladder, and the pairs stay as built. The row stays open with the figures of the design as built.

Comparator offset set by the latch
   The comparator deck gave 5.31 mV of sigma at tt against 1.2 mV. The minimum-size StrongARM pairs mismatch by several mV each (3.41 mV input-referred for the cross-coupled nfet_01v8 pair of W·L = 0.45 um2, 2.55 mV for the latch input pair), and the preamp's gain of 2.8 divides them too little; the preamp pair adds 2.67 mV. Three attempts have been made since the preamp pair was widened to W = 48 um, L = 0.5 um.

   The kit gives every transistor a Vth shift alone, with a sigma of 5.456 mV·um/sqrt(W·L) for nfet_01v8_lvt and 3.356 mV·um/sqrt(W·L) for nfet_01v8. For nfet_01v8 that sigma is scaled up at short length and small width, by 1.67 at W = 3 um, L = 0.15 um and by 1.38 at W = 6 um, L = 0.2 um. The input offset is therefore a weighted sum of the shifts. Each weight was read with 10 mV in series with one gate of a pair (cmp_offset at tt without mismatch, schematic). The loads are estimated from the kit's resistor mismatch (about 0.5% sigma for each 3.5 kohm load) and the preamp's Id/gm of about 52 mV.

   .. list-table::
      :header-rows: 1

      * - Pair
        - Attempt 1 (W, L in um)
        - Weight
        - Sigma at the input (mV)
        - Attempt 2 (W, L in um)
        - Weight
        - Sigma at the input (mV)
      * - Preamp (XMPA, XMPB), nfet_01v8_lvt
        - 48, 0.5
        - 1.00
        - 1.58
        - 48, 0.5
        - 1.00
        - 1.58
      * - Latch input (XMLA, XMLB)
        - 6, 0.2
        - 0.30
        - 1.81
        - 12, 0.4
        - 0.17
        - 0.41
      * - Cross-coupled nfet (XMNA, XMNB)
        - 3, 0.15
        - 0.25
        - 2.99
        - 12, 0.15
        - 0.080
        - 0.41
      * - Cross-coupled pfet (XMQA, XMQB)
        - 2, 0.15
        - 0.012
        - 0.19
        - 2, 0.15
        - 0.006
        - 0.09
      * - Loads (XRPA, XRPB), estimated
        - 3.5 kohm
        -
        - 0.39
        - 7 kohm
        -
        - 0.27
      * - Sum in quadrature
        -
        -
        - 3.86
        -
        -
        - 1.70

   The attempts were each run with cmp_offset at 30 samples at tt and ff_hot, cmp_block at the four locked corners with hcm from the crossed-corner list, and sfth_block at tt and ss_cold (schematic, with the extracted folder array in sfth_block). Cgg of one preamp device and the supply current come from a copy of cmp_block at tt with an ammeter on the comparator's supply (schematic), Cgg at its operating point and the current as the average over four clock periods with 1 mV inputs.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Attempt 1
        - Attempt 2
        - Attempt 3
      * - Sizes
        - as after the wider preamp pair: 3.5 kohm loads, XMLA W = 6 um, L = 0.2 um, XMNA W = 3 um, L = 0.15 um
        - 7 kohm loads (L = 28 um), XMLA W = 12 um, L = 0.4 um, XMNA W = 12 um, L = 0.15 um
        - as attempt 2 with the preamp pair at W = 96 um, L = 1 um (96 um2)
      * - cmp_offset sigma, tt and ff_hot
        - 3.93 and 4.45 mV
        - 1.66 and 1.70 mV
        - 0.96 and 1.03 mV
      * - Preamp gain, tt (ff_hot to ss_cold)
        - 3.24 (2.70 to 3.67)
        - 6.02 (5.04 to 6.80)
        - 6.11 (5.15 to 6.88)
      * - Preamp time constant, tt (worst)
        - 0.28 ns (0.31 ns, ss_cold)
        - 0.45 ns (0.51 ns, ss_hot)
        - 0.89 ns (0.97 ns, ss_cold)
      * - decide_ns at tt, ss_cold, ss_hot, ff_hot
        - 0.25, 0.34, 0.32, 0.22
        - 0.32, 0.42, 0.43, 0.29
        - 0.32, 0.43, 0.42, 0.28
      * - q_delay_ns at tt, ss_cold, ss_hot, ff_hot
        - 0.45, 0.63, 0.59, 0.38
        - 0.51, 0.70, 0.68, 0.42
        - 0.50, 0.70, 0.67, 0.42
      * - Cgg of a preamp device
        - 104 fF
        - 105 fF
        - 419 fF
      * - Supply current of one comparator
        - 145 uA
        - 167 uA
        - 167 uA
      * - sfth_block at tt: wrong bits, lowest hold level, lowest preamp tail
        - 1, 0.992 V, 0.426 V
        - 1, 0.988 V, 0.420 V
        - 2, 0.878 V, 0.350 V
      * - sfth_block at ss_cold: wrong bits, lowest hold level, lowest preamp tail
        - 0, 0.804 V, 0.229 V
        - 0, 0.800 V, 0.222 V
        - 0, 0.686 V, 0.152 V

   Attempt 2 is in the tree. The decision stays inside the 0.3 to 1.0 ns that the encoder allows, and the wrong bit of sfth_block at tt is the one that the tree already had (sample 7, bit 12). The preamp pair is unchanged, so the sfth outputs and the ladder taps see the same load. The static current is the same, and the larger latch adds 22 uA of switching current to each comparator, about 0.8 mW for all twenty, and the power testbench then read 29.14 mW at tt against 28.29 mW before (power, tt, schematic with the extracted folder array). The fine preamp tails lose 7 mV at ss_cold in sfth_block, against the least tail margin of 68.7 mV that the ramp showed at ss_cold after the wider preamp pair (make sweep-cm). Cross-coupled pairs of twice the width and twice the length (nfet W = 6 um, L = 0.3 um, pfet W = 4 um, L = 0.3 um) gave a q_delay_ns of 0.85 at ss_cold (cmp_block, schematic), so the nfet pair was made four times as wide at L = 0.15 um instead, and the pfet pair, whose weight is small, kept its size.

   Attempt 3 meets the row, but it is not usable. Four times the gate area on each sfth output lowers the held levels by 0.11 V at tt and 0.12 V at ss_cold, takes 77 mV from the fine preamp tails at ss_cold, adds a wrong bit at tt (sample 3, bit 7), and puts a time constant of up to 0.97 ns into the 2.5 ns hold phase. The four coarse comparators would add the same capacitance to the ladder taps, whose settling already misses late_step_ladder.

   The preamp pair now sets the offset. With the latch of attempt 2 the row needs the pair at 2.4 times its area (58 um2 for each device), and even a latch that added nothing would need 1.7 times. Its input capacitance grows in proportion, and the hold level and preamp tail margin fall with it, as attempt 3 shows. An nfet_01v8 pair would reach the same sigma on 0.38 times the area, but its higher Vth takes headroom from the coarse comparators' preamp tails, which left saturation at ff_hot before the resize (preamp tails at a low common mode). The row therefore stays open at 1.66 mV (tt) and 1.70 mV (ff_hot).

   In the whole converter, with both comparator changes, the sine read 35.42, 35.98, 33.02 and 30.98 dB at tt, ss_cold, ss_hot and ff_hot against 35.94, 36.33, 32.36 and 31.19 dB before, and the worst wake-up 29.8 ns (ss_cold) against 28.6 ns (CI run, schematic with the extracted folder array). The loss at tt is 0.5 dB and its cause was not traced. The slower preamp (0.45 against 0.28 ns at tt) is the likely one, and convert_typical keeps 1.4 dB of margin.

Offset at the comparator includes the sfth pair
   The model's comparator deck gives 2.4 to 3.9 mV of sigma a sample at the sfth input (3.2 mV over 32 copies pooled, tt), twice the 1.66 mV of comparator_offset, because cmp_offset refers the offset to the comparator's own input and leaves out the sfth. The two sfth followers (nfet_01v8_lvt, W = 20 um, L = 0.5 um) alone differ by about 2.6 mV. The folding signal crosses at only 0.75 V/V at tt and 0.47 V/V at ff_hot, so this term is the largest edge error of the model at every corner (edge_comparator_mv, 2.4 to 7.8 mV rms at the input), where the plan gave the loads and the sfth pair 0.8 mV together.

   Three resizings of the follower pair were simulated in a copy of the tree, each with three model samples at tt and ss_hot and sfth_block at tt, ss_hot and ss_cold (schematic, with the extracted folder array). These runs used the model before the correction of its ladder settling (design manual, model of errors and noise), which moves no figure at tt or ss_hot by more than 0.2 dB. Every sample draws the same numbers in every row, so the rows compare sample by sample. The tree keeps the followers as built.

   .. list-table::
      :header-rows: 1

      * - Followers (W, L, nf)
        - Cgg of one (fF)
        - cmp_sigma, tt and ss_hot (mV)
        - sndr_db, tt and ss_hot (dB)
        - sndr_median_db, tt and ss_hot (dB)
        - sfth_block wrong bits, tt / ss_hot / ss_cold
        - Lowest preamp tail, ss_cold
      * - As built: 20 um, 0.5 um, 2
        - 48
        - 2.42 to 3.86, 2.44 to 3.86
        - 30.15 to 32.24, 27.77 to 30.28
        - 31.98 to 33.96, 30.24 to 31.83
        - 1 / 1 / 0
        - 222 mV
      * - 1: 40 um, 1 um, 4 (4 times the area)
        - 198
        - 1.64 to 2.60, 1.71 to 2.59
        - 31.54 to 33.06, 29.41 to 30.84
        - 33.29 to 34.66, 31.25 to 32.49
        - 7 / 12 / 20
        - 42 mV
      * - 2: 40 um, 0.5 um, 4 (2 times)
        - 92
        - 1.95 to 2.99, 1.92 to 3.11
        - 31.12 to 32.93, 28.82 to 30.78
        - 32.80 to 34.42, 30.77 to 32.34
        - 2 / 1 / 2
        - 266 mV
      * - 3: 30 um, 0.5 um, 3 (1.5 times)
        - 70
        - 2.03 to 3.30, 2.16 to 3.45
        - 30.76 to 32.84, 28.43 to 30.55
        - 32.46 to 34.30, 30.51 to 32.09
        - 1 / 1 / 0
        - 250 mV

   Larger followers put more gate charge on the folding signals when the sfth returns to track. The differential disturbance at the hold edge grows from 3.0 mV rms at tt as built to 3.8, 4.2 and 9.5 mV in attempts 3, 2 and 1, and the held value trails the folding signal by 1.3, 2.2 and 5.9 mV against 0.9 mV (a copy of sfth_block against one whose sfth always track, near crossings, tt). Attempt 1 no longer settles within the track window and its held levels sag at ss_hot and ss_cold, and attempt 2 adds a wrong bit at tt and two at ss_cold. Attempt 3 keeps the wrong bits as built and gains 0.4 to 0.8 dB of worst SNDR, but no size reaches 34 dB at ss_hot, and the whole-converter testbenches were not run with it, so the followers stay as built. The row sndr needs the comparator term cut and the static end-pair error and the folder pairs' offset with it (model SNDR budget, below).

Model SNDR budget
   No single term brings the model to the row sndr. The figures below take the parameters of the model's first sample at ss_hot (model bench, schematic with the extracted folder array) and change one term at a time in the model alone. Every row draws the same 100 converters from one fixed seed, which is not the bench's, so the first row differs a little from the bench's 27.77 dB. The model is that of the tree, with each sample's deciding pair placed on the string by its crossing.

   .. list-table::
      :header-rows: 1

      * - Change, ss_hot
        - sndr_db
        - sndr_median_db
      * - As built
        - 27.70
        - 30.39
      * - Comparator offsets halved
        - 29.40
        - 31.77
      * - Comparator offsets removed
        - 30.64
        - 32.74
      * - Pair and load offsets removed
        - 28.22
        - 30.60
      * - Static edges on their straight line (no end-pair error)
        - 28.94
        - 31.65
      * - Ladder settling removed
        - 28.07
        - 30.43
      * - Every random term removed
        - 33.26
        - 33.48

   With every random term removed the static end-pair error and the ladder settling still hold the converter under 34 dB at ss_hot. Three attempts each are recorded for the terms behind it: the folder end pairs (crossing error at the ends of the folders), the folder pairs (offset budget taken per pair), the comparator (comparator offset set by the latch) and now the sfth followers (above). The row stays open with its figures.

Interpolation ring hid a swapped tap
   P20 and P21 swapped in the port list of lodex_ladder, first written as the planted fault that the model must see, left every code in place at every corner of the folder array testbench (narrowest code 0.64 LSB at tt against 0.88 as built, extracted array). Pair 20 then reads a tap one segment low and pair 21 one segment high, about 1 LSB each, but the resistive interpolation ring shares each pair's shift with its neighbours' edges. Against the nominal run at tt, edges 33 to 26 moved by 0.37, 0.26, 0.14, 0.10, 0.05, 0.03, 0.02 and 0.01 LSB, and edges 35 to 42 by as much the other way. The ring is the averaging that the cascaded-folding paper (section III) credits with halving the tail-mismatch INL, and the model had taken each pair's shift at its own edge and half at the two beside it. The model now reads the spread from a second run of the folder array testbench with the gate of pair 20 raised by 10 mV, and the planted fault that moves a figure of the model is a preamp load of lodex_cmp typed L = 25 um, which convert_typical catches.

Planted comparator load
   With one preamp load of lodex_cmp at L = 25 um instead of 28 um, every comparator gets the same offset. The comparators' common offset in the model's comparator deck moves from 0.34, -0.75 and -0.38 mV to -5.17, -6.30 and -5.91 mV in the three samples at tt, the model's nominal SNDR from 36.06, 36.48 and 36.43 dB to 32.39, 31.27 and 31.62 dB, and its worst SNDR from 30.15, 32.24 and 31.25 dB to 28.93, 28.87 and 29.14 dB (model bench, tt, schematic with the extracted folder array, both runs before the correction of the model's ladder settling described in the design manual, which moved no figure at tt by more than 0.2 dB). The sine at tt reads 31.20 dB against 35.42 dB, so convert_typical fails (sine, tt, same netlists).

Comparator flip point and the time step
   At the project's reltol of 1e-3 the comparator deck's flip point moved by 1.7 mV between 10 ps and 100 ps of maximum step. The deck sets reltol = 1e-4, which agrees with 1e-5 to one bisection step.

Operating points of the offset decks
   A DC sweep of the pair took 64 s, because the idle boost cells of lodex_bias leave nodes held only by devices that are off and every point needed gmin stepping. A secant search of a few op steps takes 3 s. Each op opens a new plot, so the search keeps its state in variables. Runs outside the sign-off folder miss its start-up file (ngbehavior=hsa) and draw different mismatch from the same seed, so analysis runs must use that file.

Comparator pull-ups leaked in power-down
   The pd testbench read 12.58 uA at ff_hot against the 10 uA of the stretch row pd_current_hot (schematic with the extracted folder array, 200 ns after PD). The leakage testbench, which puts an ammeter on the analog supply of each block, gave 7.62 uA to the sixteen fine comparators and 1.90 uA to the four coarse ones, about 0.47 uA each, against 1.21 uA for the sixteen sfth, 0.94 uA for lodex_folder, 0.47 uA for lodex_bias and 0.44 uA for lodex_tha. In the cmp_leakage testbench one comparator drew 464 nA at ff_hot. Of that, 242 nA went through the pull-up of the CKL driver (XMB2P, W = 8 um), 159 nA through the two set-reset latch pull-ups on the low output and 63 nA through the pull-ups of the first output buffers. All seven are pfet_01v8 of L = 0.15 um that sit off with their drain low, and that device leaks about 40 nA/um at ff_hot. They are now hvt, and XMB2P is 12 um wide to keep its drive at ss, -20 C. A comparator then draws 1.08 nA at ff_hot.

   The pd testbench now reads 3.32 uA at ff_hot (4.42 uA from 100 ns, against 13.69 uA before) and 0.87 uA at tt (0.92 uA before). The comparator testbench (cmp_block, schematic) puts the decision 6 ps (tt) to 10 ps (ff_hot) later and Q 53 to 89 ps later, at 0.46, 0.64, 0.60 and 0.38 ns after the clock edge at tt, ss_cold, ss_hot and ff_hot, still inside the 0.3 to 1.0 ns that the encoder's constraints allow for the fine latch outputs. Wake-up takes 28.57 ns at worst (ss_cold, PD at phase 0.75, against 28.53 ns before) and 24.49, 27.28 and 24.40 ns at worst at tt, ss_hot and ff_hot (wake, four phases a corner, schematic with the extracted folder array). Active power at tt rises from 28.15 to 28.22 mW (power, same netlists), most likely through the larger gate of XMB2P on the comparator clock. lodex_bias is unchanged and its testbench holds no comparator, so bias_block still reads 19.7 ns at ss_hot.

   What remains at ff_hot is the sixteen sfth (1.21 uA, about what the pull-up of each TRACK driver leaks at W = 2 um), lodex_folder (0.94 uA, most of it still charging), lodex_bias (0.47 uA) and lodex_tha (0.44 uA, pull-ups in the track-return delay and the TRKB inverter). hvt pull-ups there would leave roughly 1.5 uA by the same leakage per um, which was not simulated. The sfth and front-end pull-ups sit on timed edges (the sfth return to track and the track-return delay of the front track-and-hold), and the stretch row is met without them, so they stay as they are.

Folder array layout
-------------------

Gate contacts alternate below L = 0.26 um
   The kit's MOS generator draws a multi-finger device shorter than 0.26 um with its gate contacts alternating between the top and the bottom finger ends, so the two fingers of an nf = 2 pair device had no common gate contact. The first layout drew every finger as its own nf = 1 device, which doubled the drain junction area against the schematic. The pair devices are now nf = 2 with min_allc lowered in the generator's parameters, so that both contacts are on top, and a poly, li and metal1 strap joins them to clear the poly spacing between the two contact heads.

Tails too far from a tap
   Magic DRC reported 84 LU.2 errors (n-diffusion more than 15 um from a p-tap) along the 25 um tail devices, which had a tap row only above them. A third tap row below the tails, between the bias bus and the degeneration resistors, clears them.

Output buses coupled to their complements
   The first bus order placed F(2j)P beside F(2j)N, and each even output carried 42 fF to its own complement, which the differential signal sees twice. With the P buses in ring order and then the N buses, neighbouring buses are 2 LSB apart in phase, and the coupling to the complement is about 1 fF.

Output node capacitance
   With one-finger devices and metal1 along every drain, each even folding output carried about 210 fF of wiring in the extracted array against the 15 fF estimate of the schematic, and the folder time constant at the F08 crossing was 0.59 ns against 0.33 ns on the schematic (tt). Most of it was drain metal beside source metal. The drains are now li stripes with metal1 only at their bus via, and each drain is shared by two fingers, which leaves 101 to 116 fF and 0.43 ns. The static ramp does not see the difference (the narrowest code is 0.88 LSB at tt on both netlists), but the converter will once the extracted array replaces the schematic. The 0.3 ns budget of the architecture is still missed.

Parameters in the control block
   The first folder array testbench stopped with "TSTOP is invalid", because ngspice does not evaluate brace expressions in a tran command inside .control. The times are written there as numbers.

Testbenches
-----------

Levels keyed on the supply
   The folder, folder pair and comparator testbenches chose their input levels by testing the supply value, so a crossed corner (1.71 V with fast devices) would have got the slow corner's levels, and the levels were estimates. The front end as built gives the pair a gate common mode of 0.80 V at tt and 0.79 V at ss_hot, where 0.905 and 0.955 V had been set, and an sfth gives the comparator an input common mode of 0.91, 0.82 and 1.04 V at tt, ss_hot and ff_hot, where 1.09, 0.93 and 1.26 V had been set. The folder and pair testbenches now drive their pairs from the front track-and-hold and ladder, and the comparator testbench drives its comparator from an sfth fed by a folder output level. Over 30 samples the pair's sigma, now referred to the converter input, went from 3.25 to 3.57 mV at tt and from 3.57 to 4.17 mV at ff_hot, and the comparator's from 5.31 to 4.32 mV at tt and from 6.07 to 5.00 mV at ff_hot. The sfth and comparator block testbenches, which carry no row, kept their supply-keyed levels until the crossed-corner runs showed it. They now take the levels as parameters with the tt values as defaults, and the crossed-corner list gives each run the front end's values at its corner.

Crossing search in ngspice control
   The folder testbench took 3.2 minutes at tt, most of it in a control-language loop over every point of the sixteen folding signals. The record is now written with wrdata and measured by a Python post script, and a run takes 39 s with the front end and ladder added.

Save list in a variable
   A save command given a variable that held the list of vectors saved none of them, so the record's columns were missing after the transient. The folder testbench issues its save commands in a loop, one for each pair of vectors.

Simulation time
   The first latency run (176 ns of the whole converter) took 15.5 minutes, with the Sparse solver and a 20 ps maximum step. KLU and a 100 ps maximum step bring it to about 4 minutes, and the sine (720 ns) to about 18 minutes, because most steps are set by the local truncation error around the clock edges anyway.

Step placed against the clock source
   The first latency and ladder testbenches placed their steps against the clock source, 0.37 ns (tt) to 0.44 ns (ss_hot) ahead of the CKG edge that samples them, which shortened the test. Both now measure the CKG edge in a short first run and move their steps by it with alterparam. A control-language vector is lost when the next analysis opens a new plot, so the delay is kept in a variable.

Charge tolerance
   The sine at tt took 31.8 CPU minutes in four segments with the default charge tolerance of 1e-14 C, most of its time steps set by the truncation error of small capacitors. With chgtol = 1e-13 C it took 19.2 CPU minutes and read 36.06 dB against 35.94 dB (sine at tt, schematic, the second run also without the folder's estimated wire loads). The same tolerance with the extracted folder array in the latency bench left the comparators deciding at random: a mid-scale input read codes 0 and 63 in turn, where the default tolerance reads 32. The charge error allowed in a step is then a sizeable part of the charge on a latch's internal nodes, so the tolerance stays at its default. An earlier trial that raised the cosimulation's trtol in the same runs also read meaningless codes (0.2 dB), and was withdrawn with the charge tolerance; the note below on the truncation tolerance takes it up again on its own.

Threads and truncation tolerance
   The CI run with the extracted folder array took 5465 s. Its ngspice runs used two OpenMP threads each, the kit's default, and the ramp and sine ran with trtol = 1, which ngspice sets whenever XSPICE devices (the encoder's d_cosim and its bridges) are present. On a ramp segment of 12 periods at tt, one thread took 183 CPU seconds against 231 with two, with the same codes. Setting xtrtol = 7, the default truncation tolerance of every other testbench, halved the time points of a ramp segment near mid-scale (3382 to 1686) and of a sine segment (4854 to 2415), with every code the same in both, and cut the transient's CPU time by about 40%. The whole sine at tt then read 35.94 dB against 36.02 dB with trtol = 1 (sine at tt, schematic with the extracted folder array). Every run now has one thread (the configuration's init line, and the ramp and sine decks, which signoff's init does not reach), and the ramp and sine set xtrtol = 7. The ramp takes 288 samples, exactly 4 a LSB. With each run this much shorter, the ramp and the sine run as two segments each instead of four, which saves two readings of the netlist and two warm-ups a corner and keeps the ngspice runs at once near the core count, and each segment ends three periods after its last sample instead of four (1.5 periods after the last reading). The sine at tt read 35.94 dB in 16.3 CPU minutes, against 44 before these changes.

   Reading the netlist took most of the remaining fixed cost, about 60 s of every whole-converter run before its first time step, and it grows with the number of kit transistor instances. Magic writes each of the array's 324 pair fingers as its own instance. With the fingers that share every net merged into one instance (m and mult equal to their count) and the coupling capacitors under 0.5 fF grounded at both nets (884 lines in place of 3273, every net's total capacitance kept), the same deck set up in 51 s instead of 72 s, its operating point took 3.7 s instead of 6.2 s, and a ramp segment of 16 periods read the same codes 7% sooner. The whole-converter testbenches now take that netlist (make extracted, scripts/merge_extracted.py), and the array's own sign-off keeps Magic's netlist unchanged.

Cost of the extracted folder array
   The sine at tt took 44 CPU minutes with the extracted folder array against 31.8 minutes on its schematic, because every pair is extracted as four devices and the array brings about 2,900 wiring capacitors. It read 36.02 dB. To keep CI within its limit, the wake bench ends 55 ns after PD instead of 70 ns, still 14 ns after the slowest wake-up.

Ramp time-out
   The ramp (1550 ns) ran 39 minutes at tt in one ngspice run and exceeded its 40-minute limit at ss_cold. The ramp command now runs it as three segments of 100 samples, each with its own warm-up, at the same time and one thread each.

Ammeters in a measure
   The first leakage testbench measured each block ammeter as par('i(...)*1e6'). ngspice makes every par() expression a B source, and with one on each of the six ammeters the operating point failed gmin and source stepping at ff_hot and fell back to a transient operating point, which had not ended after 15 minutes. The block currents are now measured directly and scaled in a second measure. With no par() at all, however, the transient ran more than four times slower (the first 62 ns at ff_hot had not ended after 8 minutes, against 115 s with one par() on the supply total), so the total keeps the par() of the pd testbench. Neither effect is understood.

Start-up file of the model's decks
   The model's ladder deck read -86.3 mV for the end pair at ss_hot, where ladder_block reads -54.2 mV from the same deck. The model wrote a .spiceinit with num_threads into each run folder, and ngspice takes that file in place of the sign-off one that SPICE_USERINIT_DIR names, which also sets ngbehavior=hsa, numdgt and the source path. The run folders now have no start-up file of their own, and the deck reads -54.19 mV (model bench, ss_hot).

Comparator deck stopped at ff_hot
   The model's comparator deck stopped with a time step too small in 5 of 30 samples at ff_hot (make model-seeds), each at about 1.5 ns, on the body node of a preamp input device. The deck ran with device bypass, which saves about a fifth of its time. Without bypass the five samples run through (about 70 s each), and the deck no longer sets it.

Comparator deck without an operating point at ss_cold
   In the last two whole signoff runs on the revised front end, the model's comparator deck of the third mismatch sample at ss_cold failed dynamic gmin stepping, true gmin stepping and source stepping, fell back to a transient operating point and had not finished after 20 minutes, so that sample gave no SNDR. The cause is not found and there is no fix yet, so the row sndr stays open with the sample missing.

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
