Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it at the worst corner, recomputed its budgets and reported only faults that they could show. A second reading of the plan added the cases S1 and S2, a review of the first whole converter added T1 to T10, the model of errors and noise added M1 and M2, a review of the revised front end added F1 to F5, and W1 concerns the source that drives IREF. Each fault is listed with its failing case, its severity, the fix taken and the test or run that would fail if it came back. Where that test or run is not built yet, the row says which part is missing.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The fine MSB on F15 switched 1 LSB from the coarse thresholds, so 15 of 64 codes decoded to the wrong period, and the rail clamp depended on offset.
     - High
     - Comparators numbered in threshold order, C(i) on F((i+8) mod 16), so the MSB comparator C15 reads F07 and every coarse threshold lies 7 to 9 LSB from an MSB edge.
     - ramp (missing_codes); latency, whose levels include 0.45 V and 0.6 V beyond full scale and each input at a rail; encoder_tb, both sides of each coarse threshold.
   * - R2
     - A plain cyclic majority filter ignored the polarity flip between F15 and F00, so eight codes read as their neighbours.
     - High
     - C08 to C14 read F00 to F06 with P and N crossed, and the majority filter takes C00 inverted beside C15 and C15 inverted beside C00.
     - ramp (missing_codes); encoder_tb, all 32 fine states with single bubbles against a decoder that works from threshold positions.
   * - R3
     - With its body at VSS the sfth follower lost about 0.13 V to body effect at ss and -20 C, which left the preamp tail near 0 V.
     - High
     - Followers in deep n-well with body tied to source, lvt followers and preamps with L of at least 0.5 um, follower gate pulled just below cut-off in hold.
     - ramp (tail_margin_mv at ss_cold); sine at ss_cold (row convert).
   * - R4
     - A pfet_01v8 front follower left the 1 mA ladder source 0.185 V at ss and -20 C, and the ladder bottom neared the sink's Vdsat at ff and 85 C.
     - High
     - pfet_01v8_lvt follower, input common mode 0.40 V +/-25 mV, both ends in the level table.
     - ramp (tail_margin_mv at ss_cold and ff_hot); ramp and sine at common mode 0.375 V and 0.425 V as the make target sweep-cm, outside CI. Its latest run kept every tail in saturation (17.8 mV least, ff_hot at 0.375 V) and every code, with the model within the agreement limits (design manual, input common-mode range).
   * - R5
     - Fine bits registered on the falling edge left half a period for decoding, about 3.0 ns needed against 2.25 to 2.5 ns.
     - High
     - Fine latch outputs decoded combinationally into the register at rising edge n+2, with maximum and minimum input delays from CKG.
     - encoder_flow (setup and hold slack); latency at ss_hot.
   * - R6
     - The wake budget left out the 1.5 ns to valid D and the phase of PD, and settled a gate voltage to 1%, which is 1.1 to 1.6 LSB at +3/4 of full scale.
     - High
     - Ladder current within 2% by 23 ns at ss and -20 C from a bias that starts at zero, line diodes sized from line capacitance.
     - wake at pd_phase 0, 0.25, 0.5 and 0.75 at every corner, input at +3/4 of full scale.
   * - R7
     - In power-down one latch clock sat in evaluate, where ngspice leaves a StrongARM with equal inputs metastable at tens of uA.
     - High
     - Both latch clocks held at their reset level in power-down.
     - pd, which runs four active periods before PD and prints the latch outputs.
   * - R8
     - The bench's clock buffer on the IP's supply added about 4.8 uA, and the open IREF path drew 20 uA in power-down.
     - Medium
     - Clock buffer and IREF reference on their own supplies, a series switch that opens IREF in power-down, iref_ua printed.
     - pd (idd_ua, iref_ua).
   * - R9
     - A DC sweep can't put both track-and-holds in track, and @m[vdsat] is lost on the extracted array.
     - Medium
     - Headroom read in the ramp's transient at the end of each device's active phase against a replica's Vdsat in the same deck.
     - ramp (tail_margin_mv). Its probes are taken from the netlists that the run simulates, so the folder tails are read on their extracted devices, which keep their own Vds and Vdsat because the extraction is of capacitance only, and no replica is needed.
   * - R10
     - The SNDR budget came to about 33 dB once the tail term, the sfth pair and the folder loads were counted.
     - High
     - One 2.4 mV per-crossing budget, systematic error at most 0.1 LSB rms, mismatch decks of a whole folder and a clocked sfth pair, the row judged on the worst of 100 model converters.
     - model (sndr and sndr_nyquist at every corner, three samples, worst of 100 drawn converters a sample), which reads the pair, tail, ladder and comparator spreads from decks of many separate instances and prints each term's edge error; pair_offset and cmp_offset with 30 samples (the own rows folder_pair_offset and comparator_offset, both still open with three attempts each).
   * - R11
     - At 0.5 mA a string the far ladder tap had a 2 to 2.5 ns time constant, 3 to 4 LSB off when the sfth holds.
     - High
     - The ladder current was doubled from the plan's 0.5 mA to 1.0 mA a string and later, for case S1, to 2 mA a string on segments of about 5.2 ohm, with 3.3 mA follower sources. Level-dependent ladder settling goes into the model.
     - latency, full-scale steps at every corner; sine at ss_hot (row convert); model, which reads the end pair's and the tops' settling from ladder_block at each corner and shortens each sample by it.
   * - R12
     - The run-time shares came to 450 to 550 CPU minutes, and a ramp with a transistor-level encoder would exceed the command's 30-minute default.
     - Medium
     - Ramp and sine run the encoder's gate-level netlist in cosimulation, ramp minutes = 40, and the ramp runs as three segments at once, one thread each.
     - CI wall time, printed by the CI script at every run.
   * - S1
     - An input that steps across full scale 0.5 ns before the sampling edge leaves the far tap 3 ns to settle at ss and 85 C, 3.2 LSB short with a 1.0 ns time constant, and a latency bench whose levels change just after the edge hides it.
     - High
     - The latency levels change 0.5 ns before each sampling edge. The ladder runs at 2 mA a string with smaller folder pairs, and the revised front end (F1 to F5) brings the worse end pair to within 1.65 to 2.29 mV when the sfth holds (ladder_block over the four corners, schematic with the extracted folder array), so late_step_ladder is met at every corner. The latency row is still missed by one code on a few levels (T1).
     - latency at every corner; the project's row late_step_ladder (ladder_block, worse end-pair error at most 3.75 mV).
   * - S2
     - Four PD phases can miss the worst phase by up to 1.25 ns, more than the 0.5 ns margin of the wake budget.
     - High
     - The wake figure adds the 1.25 ns phase step to each measured time. A timed boost in the bias block settles every bias line within 2% by 20 ns at every corner, which leaves the budget 2.25 ns of margin.
     - wake (wake_ns includes the phase step); the project's row bias_wake_lines (bias_block, at most 20 ns).
   * - T1
     - A full-scale step 0.5 ns before the sampling edge leaves the end pairs of the ladder 18.7 mV (tt) to 54.8 mV (ss_hot) off when the sfth holds, so the latency row misses at every corner.
     - High
     - The front end was revised (F1 to F5): acquisition as a budget term of its own, the sfth held Δ after CKG falls, a feedback follower on each top and a lighter hold node. late_step_ladder is met at every corner. The latency row is still open, with 0, 2, 4 and 0 of 26 levels one code off at tt, ss_cold, ss_hot and ff_hot, each on a level whose settled code the front end's gain moves, and with three attempts on the revised front end in the design notes (latency on the revised front end).
     - latency at every corner; the project's row late_step_ladder (ladder_block).
   * - T2
     - The latency bench compared each reading with the ideal code, so a static error at a corner would count as a late code.
     - Medium
     - Every level is held for two samples. The first is compared with the second, which the same level settles to, and the second with the ideal code, which is printed apart as static_misses.
     - latency (misses, static_misses); the latency tests, among them a static error that must not count as late.
   * - T3
     - Folder-tail headroom was never measured at the ends of the input common-mode range, although the row of R4 says so.
     - Medium
     - The ramp and the sine take the input common mode as the parameter vcm, and the make target sweep-cm runs both at 0.375 V and 0.425 V at ss_cold and ff_hot.
     - make sweep-cm, outside CI. Its latest run is recorded in the design manual (input common-mode range): every tail saturated and no missing code at either end of the range at ss_cold and ff_hot, and the sine at ff_hot still short of 34 dB (30.69 and 31.36 dB).
   * - T4
     - DNL and INL are normalised to the mean code width, so a gain error does not show in them.
     - Medium
     - The ramp prints gain_error_pct and offset_lsb from a straight line fitted to the transition levels.
     - ramp at every corner; the linearity tests with known gain and offset of both signs.
   * - T5
     - folder_block drove the folder from an ideal 12.5 ohm ladder whose common mode was looked up by supply, so it could not show the tail saturation at ff_hot.
     - Medium
     - folder_block drives the folder from lodex_tha and lodex_ladder as built, and no bench picks levels by testing the supply value.
     - folder_block at ff_hot (tail_margin_mv, -33.8 mV, schematic). sfth_block and cmp_block still keyed their levels on the supply until the crossed-corner runs found it; they now take them as parameters.
   * - T6
     - The delay-trim capacitors of lodex_tha (CD1 to CD3) were ideal, yet they set the track-return lag.
     - Low
     - Kit MIM capacitors (XCD1 to XCD3).
     - tha_block (track_return_ns) at every corner.
   * - T7
     - The junction between the isolated p-well of each sfth follower and its deep n-well (about 27 fF) loads each hold node beside 52 fF of MIM and was not in the schematic.
     - Medium
     - The kit's p-well to deep n-well diode, with area and perimeter, on each hold node.
     - sfth_block and every whole-converter bench, which simulate it.
   * - T8
     - Benches started with the set-reset latches metastable at mid-rail from the operating point.
     - Medium
     - Every set-reset latch starts from an initial condition, and the ramp, sine, latency and wake scripts fail unless every C and K output sits at a rail just before the first counted sample.
     - ramp, sine, latency and wake; the waveform tests of the rail check.
   * - T9
     - The worst-of expressions in the bias and ladder block testbenches were measurement code with no known-answer test in either order.
     - Low
     - Both worst-of figures, and those of tha_block (acq_tau_ps) and follower_loop (overshoot_pct), come from a tested post script. Test records were added in which only OVR is wrong and in which a switched source dips at its own reading instant.
     - bias_block, ladder_block, tha_block and follower_loop; the latency and headroom tests.
   * - T10
     - The pd figure was read 50 ns after PD, before the supply current had settled, so it held the decay of the bias and hold nodes.
     - Medium
     - The current is read over four periods from 200 ns after PD, and a second window from 100 ns is printed beside it, so the part still charging can be seen. At tt it still falls as 1/t, and a reading of the leakage alone would take far longer than CI allows.
     - pd at tt and ff_hot (idd_ua, idd_early_ua).
   * - M1
     - The per-crossing budget gave the loads and the sfth pair 0.8 mV together, but the sfth followers (nfet_01v8_lvt, W = 20 um, L = 0.5 um) alone differ by about 2.6 mV at the folding signal, and the folding signal crosses with a slope of only 0.47 (ff_hot) to 0.75 V/V (tt). Referred to the input, the comparator term is the largest edge error at every corner, 2.4 to 7.8 mV rms.
     - High
     - Open. The model prints the term as edge_comparator_mv, and resizing attempts on the sfth followers are recorded in the design notes (offset at the comparator includes the sfth pair).
     - model (edge_comparator_mv and sndr at every corner).
   * - M2
     - The resistive interpolation ring spreads one pair's offset over about six edges on either side, so a model that moves only a pair's own edge and the two beside it overstates the pair, tail and ladder terms, and a swapped ladder tap keeps every code.
     - Medium
     - The model reads the spread at each corner from the folder array testbench with the gate of pair 20 raised by 10 mV.
     - model (spread_own, spread_rms); the model tests, with a known kernel.
   * - F1
     - The hold node (0.3 pF hold, 0.3 pF cross-coupled, about 0.44 pF of follower gate) behind 50 ohm and about 60 ohm of switch has a time constant near 0.11 ns at ss_cold, so a full-scale step 0.5 ns before the edge is acquired only to about 10 mV, and a step from a rail to about 27 mV.
     - High
     - Acquisition is a budget term of its own. The hold node carries 0.53 pF (a 39 fF follower gate, 50 fF cross-coupled capacitors) behind a 44 um sampler, which gives 35 to 53 ps. Hold-mode feedthrough reads 0.04 to 0.23 mV without cancelling devices, so none were added. A step from a rail is still acquired to about 7 mV at tt and ss_hot, against the plan's 3 mV.
     - tha_block at every corner (acq_tau_ps on the project's row tha_acquisition, at most 75 ps; acq_step_mv, acq_rail_mv, feedthrough_mv, bandwidth_mhz); latency at every corner.
   * - F2
     - A cross-coupled source boost between the two followers is positive feedback for the differential signal (loop gain about 0.36 at tt), which lengthens the linear tail and, after a rail input, takes the other source below the ladder sink.
     - High
     - Each top is driven by a folded flipped-voltage follower of its own, with a pull-up inside the loop and a capacitively driven pull-down, and no coupling between the sides. Its loop has 64 to 78 degrees of phase margin and 5.1 to 7.6 % overshoot.
     - follower_loop at every corner (overshoot_pct on the project's row follower_overshoot, at most 10 %); ladder_block (late_step_ladder) and latency at every corner, whose levels include both rails.
   * - F3
     - Moving the coarse latches to the delayed edge would leave K0 to K3 0.1 to 0.36 ns before edge n+1 at the slow corner, under the register's setup time, while the flow's input delay still said 3.5 ns.
     - High
     - The coarse latches stay on CKGB and the fine latches on CKG, so no clock that the encoder's inputs follow has moved and the flow's input delays stand. Only the sfth and the front track-and-hold's return to track follow CKD.
     - encoder_flow (setup and hold slack); latency and ramp at every corner.
   * - F4
     - With the sfth holding 1.0 ns later and returning to track where it did, each of the 32 sfth sources would track 1.0 ns longer, 0.69 mW more at tt.
     - Medium
     - The sfth takes CKD for both edges, so it returns to track delta later as well and its tracking time and current are unchanged.
     - power at tt, which prints the power of each block (sfth_mw) beside active_mw.
   * - F5
     - A clock that rises delta after CKG falls stays high while CKG is held low in power-down, so whatever it clocks could sit in evaluate, and a current-starved node floats once IREF opens.
     - High
     - CKD is the NOR of the delayed clock and PD at its last gate, so it sits low in power-down. The delay is static CMOS with no current-starved node. lodex_tha takes PD and clamps every bias and loop node of its follower, and a timed boost wakes them.
     - pd at tt and ff_hot; wake at its four phases at every corner; bias_block (CKD in power-down, wake of the lines).
   * - W1
     - Capacitance on IREF, charged to the source's rail in power-down, holds every bias line high after PD falls, so wake-up fails.
     - High
     - The pin tables name the source and forbid capacitance on IREF.
     - No testbench adds capacitance on IREF.
