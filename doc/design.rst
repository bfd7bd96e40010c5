Lodex design
============

Lodex converts a differential input of 0.8 V full scale into a 6-bit offset-binary code at 200 MS/s. The code of the sample taken at rising clock edge n leaves the IP at rising edge n+2. The converter folds by four and interpolates by two, and a switched source-follower track-and-hold (sfth) after each folding signal gives the comparators a half period of their own to settle while the front end takes the next sample. This is the distributed interstage track-and-hold of "A Single-Channel 10b 1GS/s ADC with 1-cycle Latency using Pipelined Cascaded Folding" (section III), carried to 1.8 V CMOS with one folding stage.

Every figure in this manual names the run that made it. Figures marked schematic come from ngspice on the schematic netlists of every block but the folder array, with estimated wire loads, at the corner named; the folder array is simulated as its extracted layout in every whole-converter testbench.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - INP, INN
     - input
     - Differential input, 0.8 V peak-to-peak differential full scale, common mode 0.40 V ±25 mV, driven through 50 Ω per side
   * - CLK
     - input
     - 200 MHz sampling clock, 1.8 V CMOS, 50% ±5% duty, edges up to 100 ps, sampled on the rising edge
   * - PD
     - input
     - Power-down, active high, asynchronous. CLK may keep running.
   * - IREF
     - input
     - 20 µA reference current sunk by the IP, made as V/R on a res_high_po resistor so that IREF·R tracks the ladder. A series switch opens it in power-down.
   * - D5..D0
     - output
     - Offset-binary code, 0 at −FS/2 and 63 at +FS/2, launched by rising edge n+2 for the sample of rising edge n
   * - OVR
     - output
     - High when the input lies outside full scale. D is then clamped to 0 or 63, for any input between the rails.
   * - VDDA, VDDD
     - supply
     - 1.71 V to 1.89 V, analog and digital
   * - VSS
     - ground
     - Common ground

Timing
------

The period T is 5 ns, and edge n is the rising edge of CKG at nT. lodex_bias makes CKG, CKGB and CKD from CLK. CKD is CKG delayed by Δ (0.93 ns at tt, 1.17 ns at ss_hot and ss_cold, 0.80 ns at ff_hot, bias_block, schematic), and lodex_bias holds all three at the level that resets every StrongARM latch while PD is high.

.. list-table::
   :header-rows: 1
   :widths: 22 20 18 20 20

   * - Window
     - Front track-and-hold
     - Folders
     - sfth
     - Comparators
   * - nT to nT+Δ+0.3 ns
     - holds sample n
     - settle on sample n
     - hold sample n−1
     - fine latches decide sample n−1 at nT
   * - nT+Δ+0.3 ns to nT+T/2+Δ
     - holds sample n
     - settle on sample n
     - track
     -
   * - nT+T/2 (CKG falls)
     - holds sample n
     - settled
     - track
     - coarse latches decide sample n
   * - nT+T/2+Δ to (n+1)T
     - tracks, from about 0.2 ns after the sfth holds
     - follow the input
     - hold sample n
     - preamps settle on the held sample

Every edge that returns a stage to track lags the edge at which the next stage samples it. The front track-and-hold samples on CKG rising through one gate, and returns to track through an inverter, a short RC and a second inverter after CKD falls, 0.20 ns (ff_hot) to 0.31 ns (ss_cold) after the sfth's HOLD. Each sfth holds one gate after CKD falls and returns to track through two slow inverters after CKD rises, so its tracking time is that of the first converter and its comparator has long latched. The encoder registers the coarse bits at edge n+1, decodes the fine latch outputs combinationally, and registers D and OVR at edge n+2.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Timing figure (bias_block, schematic)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Δ, fall of CKD behind CKG
     - 0.93 ns
     - 1.15 ns
     - 1.17 ns
     - 0.80 ns
   * - sfth hold to the fine latch edge, 45, 50 and 55 % duty
     - 1.70, 1.45, 1.20 ns
     - 1.46, 1.21, 0.96 ns
     - 1.44, 1.19, 0.94 ns
     - 1.86, 1.61, 1.36 ns
   * - Front track-and-hold's return to track after the sfth's HOLD
     - 0.24 ns
     - 0.31 ns
     - 0.30 ns
     - 0.20 ns
   * - Front track-and-hold's track window, 45, 50 and 55 % duty
     - 1.47, 1.22, 0.97 ns
     - 1.15, 0.90, 0.65 ns
     - 1.14, 0.89, 0.64 ns
     - 1.66, 1.41, 1.16 ns

Blocks
------

Front track-and-hold (lodex_tha)
   nfet_01v8_lvt samplers (W = 44 µm) with dummies on 0.3 pF MIM hold capacitors, and on each side a folded flipped-voltage follower that drives its ladder top. A small pfet_01v8_lvt follower (W = 20 µm, L = 0.35 µm, 0.3 mA) feeds a folded cascode whose output is the gate of the top's pull-up, so the pull-up is inside the loop, and a pull-down is driven from the same node through 0.12 pF. The follower's Vsg no longer moves with the signal, so its gate drags the hold node little and the cross-coupled capacitors are 50 fF. The hold node carries 0.53 pF, and (50 Ω + Ron)·C is 35 to 53 ps over the corners. The follower passes 0.80 of the input to the tops at tt (0.72 to 0.84 over the corners), set by the small follower's gm·ro. Every bias current is mirrored from VBP_THA, and PD clamps the bias and loop nodes and arms a timed boost for the wake.

Ladder (lodex_ladder)
   Two res_high_po strings of 39 segments hang from the follower outputs, each sunk by a 2 mA NMOS source. A segment (lodex_ladder_segment) is 21 equal stripes of W = 5.73 µm, L = 0.6 µm in parallel, calibrated to the follower's gain at tt, so the ladder current and the segment are set in one place. Pair k of the folders reads P(k) against N(39−k), whose difference crosses zero at an input of (2k−39)·ΔV/(2G), with ΔV the segment drop. The spread of the taps gives the INL of equation (1) of the cascaded-folding paper, and the far tap settles with a time constant that the follower's 1/gm and the string's distributed resistance set against the gate load of the folder pairs.

Folders (lodex_folder)
   Eight folders of five nfet_01v8_lvt pairs (W = 58 µm, L = 0.2 µm) with cross-connected outputs on res_high_po loads, 75 µA degenerated tails, and a ring of res_high_po interpolation resistors that makes the odd folding signals. The threshold of each pair device spreads by σ = A_VT/√(WL), 1.6 mV at the kit's 5.46 mV·µm, so the two devices of a pair differ by 2.27 mV. The loads and the four steered tails beside the pair add to that (their parts are listed in the design notes under Offset budget taken per pair), and a tail error adds 2·(σI/I)·Vov, the tail-mismatch INL of equation (2) of the cascaded-folding paper with the MOS overdrive in place of the thermal voltage.

Interstage track-and-holds (lodex_sfth)
   nfet_01v8_lvt source followers (L = 0.5 µm) in deep n-well with body tied to source, on 52 fF MIM hold capacitors. Each sfth holds on the fall of CKD and returns to track after CKD rises. In hold the follower's gate is cut from the folding signal and pulled to its source, and its 60 µA source is switched off. The isolated p-well of each follower adds its junction to the deep n-well, about 27 fF, on each hold node.

Comparators (lodex_cmp)
   nfet_01v8_lvt preamp (L = 0.5 µm, 100 µA) with 7 kΩ res_high_po loads, a StrongARM latch, buffer inverters and a NAND set-reset latch. Sixteen fine comparators read the held folding signals at CKG, and four coarse comparators read the ladder at CKGB.

Bias and clocks (lodex_bias)
   IREF enters a master diode through a power-down switch and is mirrored to one diode per bias line. A timed boost after PD falls joins a scaled, resistor-fed copy of each line's diode to its line for about 7 ns, so every line settles within 2% in under 20 ns. CKD is CKG through two RC stages of res_high_po into gate capacitors and three buffers, and its last gate is a NOR with PD. Gate capacitors partly offset the slower drive at ss with their thicker oxide, so Δ spreads 1.25 : 1 from tt to ss. In power-down every line is pulled to its off rail and the clock gates hold CKG, CKGB and CKD at the reset level of the latches.

Encoder (lodex_encoder)
   SystemVerilog on sky130_fd_sc_hd. C00..C15 form a 16-bit Johnson code; a three-input majority removes single bubbles, C15 gives the fine MSB, and the coarse bits choose the period and detect over-range.

Layout of the folder array
--------------------------

The folder array and its interpolation network are drawn by one Magic script, layout/lodex_folder.tcl, from the kit's device generators. ``make layout`` writes build/layout/lodex_folder.gds, and ``make picture`` remakes doc/folder_layout.png from it.

.. figure:: folder_layout.png

   Folder array layout: the whole array, and below it the left end of the pair row and the start of the resistor arrays.

The forty pairs stand in one row in ladder order, so pair k lies under its taps P(k) and N(39-k). A pair is four two-finger devices (W = 14.5 um a finger, L = 0.2 um) in the common-centroid order ABBA, where A is on P(k) and B on N(39-k). Each device shares its drain between its two fingers, as the schematic's drain areas assume, and a dummy device closes each end of the row. The tail device of each pair (two fingers of 25 um with the drain between them) and its degeneration resistor are placed below the pair in its own column, and a dummy column stands at both ends of the row at the same tail pitch. The sixteen output buses run on metal2 over the fingers, the P buses in ring order and then the N buses, so that neighbouring buses carry signals close in phase. They continue to the load array (16 resistors) and the interpolation array (32 resistors), each with a dummy at both ends, whose upper terminals reach their buses on metal3. Every terminal of a dummy is tied to VSS. Substrate taps run in three rows across the pairs and tails and under the ground rail, because a tail finger of 25 um needs a tap within 15 um of every point (LU.2).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - P0..P39
     - metal2
     - upper gate track above each pair
   * - N0..N39
     - metal2
     - lower gate track above each pair
   * - F00P..F14N, even
     - metal2
     - left end of each output bus
   * - F01P..F15N, odd
     - metal1
     - joint of the two halves of each interpolation resistor
   * - VBN_FOLD
     - metal1
     - left end of the tail gate bus
   * - VDDA
     - metal1
     - rail under the load array
   * - VSS
     - metal1
     - ground rail along the lower edge, tied to every tap row


signoff/lodex_folder.toml signs the array off alone (kind analog): Magic and KLayout DRC, LVS with netgen, and the row array_missing_codes on the extracted netlist. The whole-converter testbenches take the same netlist with the fingers that share every net merged into one instance and the coupling capacitors under 0.5 fF grounded at both nets, which keeps each net's capacitance and cuts the time to read the netlist by a third (scripts/merge_extracted.py, run by make extracted). Its testbench (folder_array) drives the extracted array from the ladder as built, fed by the front track-and-hold and the bias block, with CLK held low so that the track-and-hold tracks a slow ramp from -0.45 V to +0.45 V differential. Each folding signal is loaded by its sfth, held in track. post/folding.py assigns each zero crossing of F00..F15 to the nearest code edge that its signal serves, in the order of the fine comparators (edge e comes from F((e+7) mod 16)), and counts the codes lost to missing, merged or out-of-order edges. An edge counts only if its first crossing has the direction that its comparator needs.

.. list-table::
   :header-rows: 1

   * - Figure (extracted array)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - missing_codes (limit 0)
     - 0
     - 0
     - 0
     - 0
   * - code edges found, of 65
     - 65
     - 65
     - 65
     - 65
   * - narrowest code (LSB)
     - 0.88
     - 0.95
     - 0.78
     - 0.68


DRC finds no error in either deck and LVS matches 208 devices and 115 ports. The array is 473 um by 56 um (26619 um2). The whole configuration takes about 85 s on 8 cores (3.1 CPU minutes), the planted layout fault included, which LVS catches.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted
     - Estimate removed from the schematic
   * - F00..F14, even, each side
     - 101 to 116 fF: 37 fF to the pair tails (mostly the source metal beside its own drains), 62 fF to other buses (up to 30 fF to a neighbour, close in phase, and 1 fF to its complement), 9 fF to VSS, 5 fF to gates
     - 15 fF
   * - F01..F15, odd, each side
     - 2.2 fF
     - 15 fF
   * - P0..P39
     - 4.1 fF
     - 5 fF
   * - N0..N39
     - 3.7 fF
     - 5 fF


The added output capacitance lengthens the folder time constant at the F08 crossing from 0.33 ns on the schematic to 0.42 ns on the extracted array (AC analysis of the folder block testbench at tt, run on the extracted netlist), against the 0.3 ns budget of the architecture. The static ramp does not see it.

Bias lines
----------

.. list-table::
   :header-rows: 1
   :widths: 14 30 18 38

   * - Line
     - Diode and its current
     - Density
     - Users
   * - VBP_THA
     - pfet_01v8 W = 24 µm, L = 0.35 µm, 100 µA
     - 4.2 µA/µm
     - lodex_tha: the two folded-loop sources (W = 168 µm), 0.75 mA each, and the follower's bias branches, 85 µA in all, with their wake-boost copies
   * - VBN_LAD
     - nfet_01v8 W = 30 µm, L = 0.5 µm, 150 µA
     - 5 µA/µm
     - Two ladder sinks (W = 400 µm), 2.0 mA each
   * - VBN_FOLD
     - three nfet_01v8 W = 50 µm, L = 1 µm with 0.5 kΩ degeneration, 225 µA
     - 1.5 µA/µm
     - Forty folder tails, 75 µA each
   * - VBN_SFTH
     - three nfet_01v8 W = 20 µm, L = 1 µm with 1.25 kΩ degeneration, 180 µA
     - 3 µA/µm
     - Thirty-two sfth sources, 60 µA each while tracking
   * - VBN_PRE
     - nfet_01v8 W = 20 µm, L = 0.5 µm, 60 µA
     - 3 µA/µm
     - Twenty preamp tails (W = 33.4 µm), 100 µA each

Model of errors and noise
-------------------------

The model (model/converter.py) draws whole converters from the spreads that block testbenches measure at the same corner, and converts a record of input samples through the comparator bits and the encoder's decoding rules. It places the 79 code edges from -7 (pair 0) to 71 (pair 39), of which edges 0 to 64 bound the codes, and the four coarse thresholds. Edge e of one converter lies at

.. math::

   T_e = S_e + \sum_k K(e - e_k)\,(o_k + t_k + l_k) + \frac{\pm c_{i(e)}}{F'_e}

where S_e is the static edge of the nominal converter, e_k = 2k - 7 the edge of pair k, and the sum runs over the forty pairs. The terms are listed below. The coarse comparators read the ladder taps, so their thresholds carry l_k and their own offset over the front-end gain, without the kernel. The sign of a fine comparator's offset follows its polarity (C08 to C15 read their signals crossed).

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Term
     - Equation
     - Source at each corner and sample
   * - Static edges S_e and slopes F'_e
     - measured, nominal matching
     - folder_array testbench on the extracted array, the front end tracking a slow ramp
   * - Spread of one pair's offset, K(d)
     - edge shift per volt at the gates, d = -12 to 12
     - the same testbench with the gate of pair 20 raised by 10 mV
   * - Pair and loads, o_k
     - Gaussian, sigma at the gates
     - benches/model/folder_mismatch.sp, forty crossing cells of pair 20 with their loads and steered tails
   * - Tails, t_k
     - V_ov times the signed sum of the current errors of the four other tails of the folder, V_ov = I_t / g_m
     - the same deck: every tail current, and g_m at each crossing
   * - Ladder, l_k
     - ΔV times the sum of the segment errors above P(k), less that above N(39-k)
     - the same deck: one hundred separate stripes, sigma R/R of a segment is that of a stripe over √20
   * - Fine and coarse comparators, c_i
     - Gaussian about a common offset, at the folding signal
     - benches/model/cmp_mismatch.sp, sixteen sfth and comparator copies on a staircase
   * - Noise
     - Gaussian per sample, input-referred, an estimate from .noise
     - benches/model/noise.sp, .noise of the front end, pair 20's crossing, an sfth and a preamp in track
   * - Ladder settling
     - each sample short of its step from the one before by r(x), from the tops' share at mid-scale to the end pair's at the ends, as (d/39)²
     - ladder_block, a full-scale step 0.5 ns before the sampling edge, read when the sfth holds

The tail term is equation (2) of "A Single-Channel 10b 1GS/s ADC with 1-cycle Latency using Pipelined Cascaded Folding" (section III) taken crossing by crossing. The bipolar pair's transconductance of I/(2 V_T) becomes I/V_ov, so V_T is replaced by V_ov/2, and the bench prints the equation's peak as tail_inl_lsb. The ladder term follows equation (1) of the same paper, whose peak the bench prints as ladder_inl_lsb. Every deck that gives S_e, K and the ladder settling runs at nominal matching in every sample, because the model draws the random part itself.

The kernel K carries the averaging of the interpolation ring, which the paper credits with halving the tail term. An offset at one pair's gates moves its own edge by 0.59 of the plain figure at tt and 0.74 at ff_hot, and spreads the rest over the six edges on either side (model bench, three samples a corner, schematic with the extracted folder array). A plain interpolation, with each pair's edge moved by 1/G and the two interpolated edges beside it by half, is the model's default where no kernel is given.

The bench (model/bench.py) draws 100 converters a sample from the seed of the sample, converts a coherent sine of 1024 samples at -0.5 dBFS with 101 cycles (fs/10) and with 509 cycles (near Nyquist), and prints the lowest SNDR as sndr_db and sndr_nyq_db. It also prints the medians, the SNDR of the nominal converter, the rms edge shift that each random term gives on its own (edge_pair_mv, edge_tail_mv, edge_ladder_mv, edge_comparator_mv) and the rms distance of the static edges from their straight line (edge_static_mv), all referred to the input, and the SNDR at nine input frequencies from 13 to 509 cycles.

On the ramp the model runs at nominal matching and without noise, as the transistors do, from the static edges and the comparators' common offset of the same corner. The ramp command runs those two decks beside its own segments, writes both codes of every sample to ramp_codes.txt, and prints model_differ_pct and model_max_diff_lsb.

``make model-seeds`` runs the model with 30 mismatch samples at every corner, outside CI. Its one run gives the spread below (model, schematic blocks with the extracted folder array). At tt, ss_cold and ss_hot the first samples ran while the folder mismatch deck still wrote its forty cells out one by one, before they became instances of one subcircuit, which draws the same devices in another order. At ff_hot 5 of the 30 samples stopped in the comparator deck (Design notes, comparator deck stopped at ff_hot), and the figures are those of a second run of the 30 ff_hot samples after the fix. Both runs also predate a correction of the model's ladder settling, which had placed a sample's deciding pair at x/FS + 1/2 along the string instead of at its crossing, (x/LSB + 39)/78. The correction lowers the settling share of samples near full scale, and it moved no figure of the three samples a corner that CI runs by more than 0.3 dB (model bench).

.. list-table::
   :header-rows: 1

   * - Corner
     - sndr_db, worst of 100 (range over 30 samples, sigma)
     - sndr_median_db (range)
     - sndr_nyq_db, worst of 100 (range)
     - sndr_nominal_db (range)
   * - tt
     - 29.05 to 32.45 dB (0.88 dB)
     - 31.93 to 33.96 dB
     - 29.48 to 32.31 dB
     - 34.79 to 36.52 dB
   * - ss_cold
     - 30.85 to 33.89 dB (0.79 dB)
     - 33.32 to 35.02 dB
     - 29.85 to 32.79 dB
     - 36.08 to 36.48 dB
   * - ss_hot
     - 26.74 to 30.28 dB (0.87 dB)
     - 30.09 to 31.83 dB
     - 23.00 to 29.92 dB
     - 32.47 to 34.54 dB
   * - ff_hot
     - 23.85 to 28.77 dB (1.02 dB)
     - 28.72 to 30.26 dB
     - 24.51 to 29.35 dB
     - 30.72 to 32.51 dB

No sample reaches the 34 dB of the row sndr at any corner. The nominal converter's SNDR varies between samples because the comparators' common offset is the mean of sixteen drawn copies.

The model leaves out what none of its decks sees: the front track-and-hold's tracking distortion and bandwidth, aperture jitter, the sfth's return-to-track disturbance (Design notes, return to track of the sfth), kickback between comparators and the latch's metastability. The ladder settling is the one dynamic error it carries, so its figures near Nyquist are optimistic.

Crossed corners
---------------

The four corners of the sign-off pair slow transistors with high resistors and capacitors and the low supply, and fast transistors with low passives and the high supply. The specification allows any supply from 1.71 V to 1.89 V and any temperature from -20 C to 85 C, and the passives vary apart from the transistors, so every block testbench was also run once at the crossings below. These runs are not part of CI. ``make crossed`` runs them from the list signoff/crossed/runs, one ``signoff sim`` a line and two at a time, with the locked corners first for comparison. A crossing of supply or temperature is a locked corner with ``--at``. The crossings of process against passives are the corners of signoff/crossed/lodex_crossed.toml, which includes signoff/lodex.toml, and are named by the transistor corner and the passives (tt_passives_low is tt at 1.8 V and 27 C with low resistors and capacitors, ss_hot_passives_low is ss at 1.71 V and 85 C with low ones, ff_hot_passives_high is ff at 1.89 V and 85 C with high ones).

Every figure in this section comes from the schematic of each block, except the folder array, which ladder_block, folder_block and sfth_block simulate as its extracted layout. sfth_block and cmp_block chose their input levels by testing the supply when these runs were made, which would have given ss at 1.89 V the levels of ff, and ff at 1.71 V those of ss. Every run of these two testbenches therefore set its levels with ``--at`` from the front end at the same corner, the locked corners included. The two testbenches now take the levels as parameters with the tt values as defaults. top gives the folder pairs the gate common mode that tha_block and ladder_block show there (0.80 V at tt, set as top = 1.044 V because the stand-in ladder has 12.5 mV segments), and hcm is the lowest hold level that sfth_block prints. The list gives each value.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figures in the table
     - The block works when
   * - tha_block
     - track_return_ns, src_margin_mv
     - it samples, returns to track before the next edge, and its source keeps a positive margin
   * - ladder_block
     - err_pair_worst_mv
     - the taps settle with both sinks in saturation, and the row late_step_ladder (at most 3.75 mV) holds
   * - bias_block
     - wake_lines_ns
     - every line wakes, and the row bias_wake_lines (at most 20 ns) holds
   * - folder_block
     - tail_margin_mv, err_max_mv
     - all 65 crossings are found, and every tail keeps a positive margin over the ramp
   * - sfth_block
     - chain_errors
     - all 16 bits of all 12 samples are right
   * - cmp_block
     - decide_ns
     - the latch resolves 1 mV of either sign in each of three cycles and resets to the rail

.. list-table::
   :header-rows: 1

   * - Corner
     - ``--at``
     - tha_block
     - ladder_block
     - bias_block
     - folder_block
     - sfth_block
     - cmp_block
   * - tt
     -
     - 0.41 ns, 402 mV, pass
     - 18.1 mV, fail
     - 15.4 ns, pass
     - 30.0 mV, 3.6 mV, pass
     - 2, fail
     - 0.25 ns, pass
   * - ss_cold
     -
     - 0.59 ns, 201 mV, pass
     - 42.9 mV, fail
     - 18.2 ns, pass
     - 98.0 mV, 1.5 mV, pass
     - 2, fail
     - 0.35 ns, pass
   * - ss_hot
     -
     - 0.57 ns, 307 mV, pass
     - 54.1 mV, fail
     - 19.7 ns, pass
     - 22.1 mV, 6.2 mV, pass
     - 2, fail
     - 0.32 ns, pass
   * - ff_hot
     -
     - 0.30 ns, 599 mV, pass
     - 15.4 mV, fail
     - 9.3 ns, pass
     - -32.4 mV, 10.8 mV, fail
     - 3, fail
     - 0.21 ns, pass
   * - ss_cold
     - vdd=1.89
     - 0.47 ns, 369 mV, pass
     - 37.3 mV, fail
     - 15.5 ns, pass
     - 91.1 mV, 1.4 mV, pass
     - 3, fail
     - 0.26 ns, pass
   * - ff_hot
     - vdd=1.71
     - 0.36 ns, 431 mV, pass
     - 12.1 mV, fail
     - 15.5 ns, pass
     - -30.2 mV, 12.6 mV, fail
     - 4, fail
     - 0.24 ns, pass
   * - ff_hot
     - temp=-20
     - 0.30 ns, 506 mV, pass
     - 15.4 mV, fail
     - 11.6 ns, pass
     - 29.8 mV, 2.3 mV, pass
     - 0, pass
     - 0.20 ns, pass
   * - ff_hot
     - temp=-20, vdd=1.71
     - 0.37 ns, 339 mV, pass
     - 12.8 mV, fail
     - 14.7 ns, pass
     - 34.3 mV, 2.6 mV, pass
     - 0, pass
     - 0.24 ns, pass
   * - tt_passives_low
     -
     - 0.38 ns, 366 mV, pass
     - 12.8 mV, fail
     - 14.5 ns, pass
     - 35.2 mV, 3.6 mV, pass
     - 1, fail
     - 0.25 ns, pass
   * - tt_passives_high
     -
     - 0.44 ns, 429 mV, pass
     - 41.7 mV, fail
     - 16.3 ns, pass
     - 25.3 mV, 3.5 mV, pass
     - 2, fail
     - 0.24 ns, pass
   * - ss_cold_passives_low
     -
     - 0.51 ns, 149 mV, pass
     - 6.5 mV, fail
     - 15.6 ns, pass
     - 115.8 mV, 1.7 mV, pass
     - 2, fail
     - 0.36 ns, pass
   * - ss_hot_passives_low
     -
     - 0.49 ns, 241 mV, pass
     - 6.8 mV, fail
     - 17.3 ns, pass
     - 31.1 mV, 6.4 mV, pass
     - 3, fail
     - 0.33 ns, pass
   * - ff_hot_passives_high
     -
     - 0.35 ns, 669 mV, pass
     - 42.2 mV, fail
     - 9.8 ns, pass
     - -40.7 mV, 11.7 mV, fail
     - 4, fail
     - 0.20 ns, pass

The front track-and-hold, the bias block and the comparator work at every crossing. bias_wake_lines holds everywhere, and the slowest crossing, ss_hot_passives_low at 17.3 ns, stays below ss_hot. late_step_ladder fails at every run, as at the locked corners. Its error follows the passives rather than the transistors: high passives leave the end pair 37.3 to 54.1 mV short, and low passives leave 6.5 to 15.4 mV, least with ss transistors. No crossing is worse than ss_hot. The comparator and the VBN_PRE line were resized after these runs (a wider preamp pair and tail, doubled loads and larger latch pairs), and the crossings were not run again. At the locked corners the resized comparator decides with Q 0.51, 0.70, 0.68 and 0.42 ns after the clock edge at tt, ss_cold, ss_hot and ff_hot (cmp_block, schematic), against 0.46, 0.64, 0.60 and 0.38 ns before.

The folder tails leave saturation at every fast run at 85 C, whatever the supply or passives: -30.2 mV at 1.71 V and -40.7 mV with high passives, against -32.4 mV at ff_hot. The folder still makes all 65 crossings, but its largest crossing error reaches 12.6 mV (1 LSB). The cause is that of the tail_headroom row, and so is the cure, a wider tail. The front end gives the pairs a gate common mode of 0.68 V at ff_hot and at 1.71 V, and 0.64 V with high passives, where the low reference current of the high resistors lowers the follower's source-gate drop (tha_block and ladder_block at the same corners). At -20 C the fast runs keep 29.8 mV and 34.3 mV of margin. These folder figures come from the tails as they were before they were widened (W = 25 um on 1.0 kohm). With the tails now in the tree (W = 50 um on 0.5 kohm), folder_block keeps 36.8 mV of tail margin at ff_hot, 36.7 mV at ff_hot with 1.71 V, 22.1 mV at ff_hot_passives_high and 157.0 mV at ss_cold with 1.89 V, with worst crossing errors of 8.6, 10.1, 8.8 and 1.5 mV (folder_block at each of those corners, extracted array). Most of what remains at the fast, hot runs comes from the end pairs of each folder, which have a neighbour on one side only (Design notes, crossing error at the ends of the folders).

sfth_block reads one to four bits wrong at every run except fast and cold, and the locked corners are no exception (2 or 3 with the testbench's own levels as well). Each wrong bit belongs to a sample 0.24 to 0.5 LSB from its threshold in the outer part of the range (-0.3063, -0.197, 0.197, 0.2938, 0.3063 or 0.3563 V). The sfth itself follows and holds. At tt its held difference is within 0.3 mV of the folding signal at the hold edge for each failing sample, so the error is already on the folding signal. A slow ramp at tt (top = 1.044 V) with every sfth held in track gives F04 -4.3 mV at 0.3563 V (sample 7) and F00 -5.7 mV at 0.3063 V (sample 8), both of the right sign, but the clocked testbench reads +3.2 mV and +0.6 mV at the hold edge. The return to track after each rising CKG edge dumps the gate charge of every follower onto the folding outputs (a dip of 0.11 V on each side), and the differential part of it, which depends on the sample held before, has not died out at the hold edge about 2.2 ns later. A copy of the testbench whose stand-in ladder has the 5.2 ohm segments and 2 mA of the ladder as built (top = 1.003 V) still reads a wrong bit at tt, so the stand-in is not the cause. A cure would change the switching or the timing of the sfth, which is beyond a local fix, and the chain check stays failed. At ff_hot the failing samples sit beside crossings of folder end pairs, which take most of their margin before the sfth disturbs them (Design notes, return to track of the sfth).

Linearity at 16 samples per LSB
-------------------------------

The ramp of the sign-off run takes 4 samples per LSB, which resolves DNL to 0.25 LSB. ``make linearity-fine`` runs the same ramp at tt with 1152 samples (16 per LSB) in four segments side by side, outside CI, and took 25 minutes of wall time and 94 CPU minutes. Its one run gave no missing code, a DNL of 0.12 LSB and an INL of 0.37 LSB, a gain error of -0.80% and an offset of 0.001 LSB, with the least tail margin at 95.6 mV (ramp_fine, tt, schematic with the extracted folder array). The datasheet's DNL and INL plot comes from that run. The INL has the S-shape of the folders' end pairs (Design notes, crossing error at the ends of the folders), with its extremes over codes 9 to 15 and 49 to 55.

Input common-mode range
-----------------------

The specification allows an input common mode of 0.40 V ± 25 mV. The ramp and the sine take it as the parameter vcm (0.40 V by default), and ``make sweep-cm`` runs both at 0.375 V and 0.425 V at ss_cold and ff_hot, the corners where the tails have least room. The target is not part of CI. The figures below come from its latest run, on the tree with the model (schematic with the extracted folder array, two segments a ramp or sine, 29 minutes of wall time). The ss_cold ramps ran before the ramp printed the margin of each stage, so the stage is given for ff_hot only.

.. list-table::
   :header-rows: 1

   * - Corner, vcm
     - Missing codes
     - DNL, INL (LSB)
     - Gain error
     - Least tail margin
     - Model against transistors
     - SNDR (SFDR)
   * - ss_cold, 0.375 V
     - 0
     - 0.26, 0.37
     - -1.77%
     - 68.0 mV
     - 9.0% of samples, at most 1 LSB
     - 36.44 dB (45.0 dB)
   * - ss_cold, 0.425 V
     - 0
     - 0.23, 0.26
     - -2.43%
     - 67.3 mV
     - 6.9%, 1 LSB
     - 35.90 dB (43.9 dB)
   * - ff_hot, 0.375 V
     - 0
     - 0.48, 1.22
     - +0.94%
     - 17.8 mV, folder tail (coarse preamp tail 20.4 mV)
     - 8.3%, 1 LSB
     - 30.69 dB (32.1 dB)
   * - ff_hot, 0.425 V
     - 0
     - 0.29, 1.03
     - +0.64%
     - 51.3 mV, folder tail
     - 10.1%, 1 LSB
     - 31.36 dB (33.0 dB)

Every tail stays in saturation at both ends of the range, every code appears, and the model agrees with the transistors within the limits of the model-agreement rows. The least margin falls on a folder tail at ff_hot with the low common mode, because the folder pairs read the ladder, which follows the input common mode through the front end, and the coarse comparators' preamp tails, which read the same ladder, come next. The sine misses the convert row at ff_hot at both ends of the range, as it does at 0.40 V, because of the crossing error at the ends of the folders (Design notes, crossing error at the ends of the folders). An earlier run, before the comparator's loads were doubled, gave the same picture (36.15, 35.24, 31.31 and 31.77 dB).

Power-down
----------

While PD is high, lodex_bias opens the IREF switch, pulls every bias line to its off rail and holds CKG and CKGB low. The front track-and-hold then tracks with its sources off, the folder outputs rest at VDDA through their loads, every sfth holds with its source off, and every comparator stays in reset with both tails off while its set-reset latch keeps the last decision. The encoder is reset and its clock is still. CLK may keep running, but it stops at the first gate of lodex_bias.

What remains is leakage and the charging of floating nodes, which decays as 1/t. At ff_hot the kit's pfet_01v8 at L = 0.15 µm leaks about 40 nA per µm of width with its gate at the source, against 0.6 nA/µm at L = 0.18 µm and 0.01 nA/µm for pfet_01v8_hvt at L = 0.15 µm (operating point of a single device of W = 2 µm with 1.89 V from source to drain). At tt it leaks 0.2 nA/µm, so the reading at tt is mostly charging current. For this reason the pull-ups whose outputs sit low through power-down are hvt in the CKG, CKGB and BOOST drivers of lodex_bias and, in each comparator, in the CKL driver, the first output buffers and the set-reset latch.

The table gives the supply current of each block from the leakage testbench, a copy of the pd testbench with an ammeter on the analog supply of each block (schematic, with the extracted folder array, CLK running). Each figure is the mean over four periods from 200 ns after PD, as in the pd testbench, and the figure in parentheses is the same mean from 100 ns, so the difference of the two shows the part that is still charging. lodex_ladder has no supply pin, because it carries the current of the front followers.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Block (µA)
     - ff_hot
     - tt
     - Main path at ff_hot
   * - lodex_bias
     - 0.47 (0.51)
     - 0.03 (0.06)
     - regular-Vt pull-ups of the PD inverter and the boost timer, off
   * - lodex_tha
     - 0.44 (0.56)
     - 0.12 (0.24)
     - pull-ups of the track-return delay and of the TRKB inverter, off
   * - lodex_folder
     - 0.94 (1.65)
     - 0.51 (1.07)
     - mostly charging
   * - lodex_sfth, sixteen
     - 1.21 (1.20)
     - −0.01 (−0.03)
     - pull-up of each TRACK driver (W = 2 µm), off with TRACK low
   * - lodex_cmp, sixteen fine
     - 0.20 (0.41)
     - 0.19 (0.38)
     - charging of inner nodes
   * - lodex_cmp, four coarse
     - 0.04 (0.08)
     - 0.03 (0.06)
     - charging of inner nodes
   * - lodex_encoder, on VDDD
     - 0.01
     - 0.002
     - kit cells
   * - Total (pd testbench, idd_ua)
     - 3.32 (4.42)
     - 0.87 (1.79)
     -

The main paths of lodex_bias, lodex_tha and lodex_sfth are estimates from the leakage per µm above and the devices that sit off, not readings of device currents. At tt the sfth return a little charge to VDDA, so their reading is negative.

Within a comparator the settled leakage is read by the cmp_leakage testbench, which holds lodex_cmp alone in its power-down state (CK and VBN_PRE at 0 V, both inputs at 1.23 V, Q low) for 2 µs and reads the current of the devices between each stage and VDDA (schematic). The preamplifier is read at its tail, whose current its loads carry.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Stage of one comparator (nA)
     - ff_hot
     - ss_hot
     - tt
   * - Clock buffer
     - 0.14
     - 0.007
     - 0.002
   * - Preamplifier
     - 0.06
     - 0.03
     - 0.002
   * - StrongARM latch and its resets
     - 0.48
     - 0.07
     - 0.02
   * - Output buffers
     - 0.20
     - 0.007
     - 0.004
   * - Set-reset latch
     - 0.12
     - 0.01
     - 0.005
   * - Not read at a device
     - 0.06
     - 0.05
     - 0.02
   * - Comparator, at its ammeter
     - 1.08
     - 0.18
     - 0.06

The twenty comparators therefore leak about 0.02 µA at ff_hot once settled, and the 0.25 µA that the leakage testbench reads on them 200 ns after PD is charging current.
