Lodex datasheet
===============

Lodex is a 6-bit, 200 MS/s folding and interpolating analog-to-digital converter IP on SKY130 at 1.8 V. The code of the sample taken at rising clock edge n leaves at rising edge n+2, which is one clock cycle of analog latency. It is the eye-monitor digitizer of a 10G retimer and is powered only during adaptation windows, so it wakes from power-down within 40 ns and draws leakage only in between.

A front track-and-hold drives a differential res_high_po ladder. Eight fold-by-4 folders of nfet_01v8_lvt pairs and ×2 resistive interpolation make sixteen folding signals, and a switched source-follower track-and-hold (sfth) on each of them holds it for the next half period, so that the preamplifiers and StrongARM latches settle while the front end takes the next sample. Four coarse comparators on the ladder set the MSB and detect over-range, and a synthesised encoder turns the cyclic thermometer code into offset binary.

Every figure below names the run that made it and says whether it comes from the schematic, the extracted layout or the model. Schematic means ngspice on the schematic netlists of the blocks with estimated wire loads and the folder array as its extracted layout, because every whole-converter testbench simulates the extracted array. Unless a figure says otherwise it comes from the CI run of ``.ci/run`` whose figures the README gives under Results, at the corners of the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.71 V
     - -20 C
     - high
   * - ss_hot
     - ss
     - 1.71 V
     - 85 C
     - high
   * - ff_hot
     - ff
     - 1.89 V
     - 85 C
     - low

Block diagram
-------------

::

            CLK  PD  IREF
             |   |    |
        +----v---v----v----+  CKG, CKGB, bias lines
        |    lodex_bias    |--------------------------------------------------------+
        +------------------+                                                        |
  INP --+  +----------+ OP,ON +--------------+ P0..39 +--------------+ F00..F15 +----------+ H00..H15 +-----------+
  INN --+->| lodex_tha|------>| lodex_ladder |------->| lodex_folder |--------->|lodex_sfth|--------->| lodex_cmp |--+
           +----------+       +--------------+ N0..39 +--------------+          |   x16    |          | x16 fine  |  |
                                     | taps 8, 16, 23, 31                       +----------+          +-----------+  v
                                     +------------------------------------------------------------>| lodex_cmp |-->lodex_encoder--> D5..D0, OVR
                                                                                                K0..K3| x4 coarse |
                                                                                                      +-----------+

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
     - 20 µA reference current sunk by the IP. The figures hold for the testbenches' source, 0.5 V across a res_high_po of W = 0.69 µm, L = 52 µm, mirrored into the pin by a pfet_01v8 of W = 40 µm, L = 1 µm placed beside the IP. No capacitance may be added on the pin. A series switch opens IREF in power-down and the source then charges the pin to its rail, so a long wire, a pad or a filter capacitor on IREF makes wake-up fail.
   * - D5..D0
     - output
     - Offset-binary code, 0 at −FS/2 and 63 at +FS/2
   * - OVR
     - output
     - High when the input lies outside full scale. D is then clamped to 0 or 63.
   * - VDDA, VDDD
     - supply
     - 1.71 V to 1.89 V, analog and digital
   * - VSS
     - ground
     - Common ground

Timing
------

The front track-and-hold samples at the rising edge of CKG, which lodex_bias makes from CLK about 0.37 ns (tt) to 0.44 ns (ss_hot) after the rising edge at the CLK pin (ladder_block and latency, schematic). The encoder registers the coarse bits at edge n+1 and D and OVR at edge n+2.

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - Parameter
     - Value
     - Condition
   * - Sampling instant of sample n
     - rising edge n of CLK
     - CKG follows CLK by 0.37 to 0.44 ns
   * - Output of sample n
     - launched by rising edge n+2
     - D valid from at most 1.5 ns after edge n+2 until edge n+3
   * - Wake-up from PD falling to a code within ±1 LSB of its settled value
     - at most 40 ns
     - every corner, worst of four PD phases, IREF from the source of the pin table
   * - Power-down entry
     - asynchronous
     - PD high holds CKG and CKGB at the latches' reset level and opens IREF

The latency row is not met at ss_cold and ss_hot. Two and four of its 26 levels read one code off at edge n+2 there, each on a level whose settled code the front end's gain at that corner moves, and none at tt and ff_hot (latency, schematic with the extracted folder array). The sfth holds on CKD, 0.93 ns (tt) to 1.17 ns (ss_hot) after CKG falls (bias_block, schematic).

Electrical characteristics
--------------------------

Minimum and maximum are taken over the four corners. Typical is tt.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 33

   * - Parameter
     - Min
     - Typ
     - Max
     - Run and netlist
   * - Resolution
     -
     - 6 bits
     -
     -
   * - Sampling rate
     -
     - 200 MS/s
     -
     -
   * - Full scale, differential peak-to-peak
     -
     - 0.8 V
     -
     -
   * - Missing codes, slow full-scale ramp
     -
     - 0
     - 0
     - ramp, schematic
   * - DNL
     -
     - 0.26 LSB
     - 0.52 LSB
     - ramp, 4 samples per LSB, schematic
   * - INL (end point)
     -
     - 0.47 LSB
     - 1.23 LSB
     - ramp, schematic
   * - DNL and INL at 16 samples per LSB
     -
     - 0.12 and 0.37 LSB
     -
     - make linearity-fine, tt, schematic
   * - Gain error
     - -6.81%
     - -0.50%
     - +3.49%
     - ramp, schematic
   * - Offset
     -
     - 0.01 LSB
     - 0.03 LSB
     - ramp, schematic
   * - SNDR, fin = 13/128 fs, -0.5 dBFS, nominal matching
     - 31.25 dB
     - 35.69 dB
     - 37.43 dB
     - sine, schematic
   * - SFDR, same input
     -
     - 41.3 dB
     -
     - sine, schematic
   * - SNDR with bench mismatch, fs/10, worst of 100 converters
     - 25.62 dB
     - 30.46 dB
     - 32.96 dB
     - model, lowest of three samples a corner (two at ss_cold, whose third run failed), schematic
   * - SNDR with bench mismatch, near Nyquist, worst of 100 converters
     - 25.60 dB
     - 30.54 dB
     - 32.40 dB
     - model, lowest of three samples a corner (two at ss_cold), schematic
   * - Input-referred noise, estimate from .noise
     - 641 µV rms
     - 838 µV rms
     - 1111 µV rms
     - model's noise deck, an estimate from .noise, schematic
   * - Folder pair offset, sigma, input-referred
     -
     - 3.14 mV
     - 3.83 mV
     - pair_offset, 30 samples, tt and ff_hot, schematic
   * - Comparator offset, sigma, at its input
     -
     - 1.26 mV
     - 1.36 mV
     - cmp_offset, 30 samples, tt and ff_hot, schematic
   * - Wake-up time
     -
     - 24.5 ns
     - 32.3 ns
     - wake, worst of four PD phases, schematic
   * - Active power, analog and digital, 200 MS/s
     -
     - 29.07 mW
     -
     - power, tt, schematic
   * - Power-down supply current, 200 ns after PD
     -
     - 0.98 µA
     - 3.68 µA
     - pd, tt and ff_hot, schematic
   * - IREF pin current in power-down
     -
     - under 0.001 µA
     -
     - pd, tt, schematic
   * - Samples read late after a full-scale step (latency misses)
     - 0
     - 0
     - 4
     - latency, 26 levels, schematic
   * - Track bandwidth, 50 ohm source to hold node
     - 3.08 GHz
     - 4.19 GHz
     - 4.66 GHz
     - tha_block, schematic
   * - Hold-mode feedthrough of a full-scale step
     - 0.02 mV
     - 0.03 mV
     - 0.16 mV
     - tha_block, differential at the hold node, schematic
   * - Acquisition time constant, (50 ohm + Ron) C
     - 34 ps
     - 38 ps
     - 52 ps
     - tha_block, schematic

Tail margin
-----------

Every tail and current source must stay in saturation over the whole input range at every corner. The ramp reads each one's Vds less its Vdsat at the end of its own active phase, with the clock running, over the full-scale ramp. The least margin of each stage is given below (ramp, schematic with the extracted folder array, CI run).

.. list-table::
   :header-rows: 1

   * - Stage (least Vds - Vdsat)
     - tt
     - ss_cold (1.71 V, -20 C)
     - ss_hot
     - ff_hot
   * - Front end sources (lodex_tha)
     - 518.9 mV
     - 201.8 mV
     - 418.6 mV
     - 407.2 mV
   * - Ladder sinks (lodex_ladder)
     - 406.4 mV
     - 525.7 mV
     - 371.6 mV
     - 276.6 mV
   * - Folder tails (lodex_folder, extracted)
     - 184.6 mV
     - 241.5 mV
     - 175.4 mV
     - 118.3 mV
   * - sfth sources while tracking (lodex_sfth)
     - 439.0 mV
     - 331.5 mV
     - 299.7 mV
     - 538.6 mV
   * - Fine comparator preamp tails (lodex_cmp), from the sfth hold to the latch edge
     - 203.4 mV
     - 63.7 mV
     - 111.8 mV
     - 337.8 mV
   * - Coarse comparator preamp tails (lodex_cmp)
     - 215.4 mV
     - 299.4 mV
     - 212.5 mV
     - 122.7 mV

At the slow corner with 1.71 V and -20 C every stage keeps at least 63.7 mV, a fine comparator's preamp tail, which reads the lowest held levels of the sfth (ramp in the whole signoff run, schematic with the extracted folder array). The margin falls as IREF rises, so this figure holds for the IREF source of the pin table. The figures of the input common-mode sweep in the design manual were read on the first front end.

Offsets and noise
-----------------

The two mismatch testbenches give the offsets that the specification's rows ask for, with 30 fixed-seed samples at tt and ff_hot. The folder pair offset is referred to the converter input through the front end as built and includes the pair's loads and the steered tails beside it. The comparator offset is referred to the comparator's own input and includes the preamplifier, the StrongARM latch and the set-reset latch. The model's comparator deck refers the offset to the sfth input instead, so its sigma (2.4 to 3.9 mV a sample) also holds the sfth followers' mismatch.

The noise figure is an estimate. ngspice devices are silent in transient, so benches/model/noise.sp runs .noise on the front end, one folder crossing, an sfth and a preamplifier in track, integrates each node from 10 kHz to 10 THz, refers each part to the input through its small-signal gain and adds the parts. Most of it is what the sfth samples.

Dynamic performance
-------------------

.. figure:: spectrum.png

   Output spectrum of the 128-sample sine at 13/128 fs and -0.5 dBFS (sine, tt, schematic).

.. figure:: linearity.png

   DNL and INL from the ramp at 16 samples per LSB (make linearity-fine, tt, schematic, run on the first front end).

.. figure:: model_sndr.png

   SNDR against input frequency from the model, median (solid) and worst (dashed) of 100 converters drawn from the first mismatch sample at each corner (model, schematic). The grey line marks 34 dB.

.. figure:: wake.png

   Output code after PD falls, input at +3/4 of full scale, at the worst corner and phase (wake, ss_cold, pd_phase 0, schematic).

.. figure:: folder_layout.png

   Layout of the folder array and its interpolation network (layout/lodex_folder.tcl).

Changes from the bipolar original
---------------------------------

Lodex carries the distributed interstage track-and-hold of "A Single-Channel 10b 1GS/s ADC with 1-cycle Latency using Pipelined Cascaded Folding" to 1.8 V CMOS at 6 bits. The original follows each folder with a track-and-hold so that the comparators settle in a window of their own (section III), and Lodex keeps that, with one sfth on each of its sixteen folding signals.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Item
     - Bipolar original (its Table I and section III)
     - Lodex
   * - Process and supply
     - 0.35 µm SiGe BiCMOS, 3.5 V (5.5 V for the track-and-hold)
     - SKY130 CMOS, 1.8 V
   * - Resolution and rate
     - 10 bits, 1 GS/s
     - 6 bits, 200 MS/s
   * - Folding
     - a 5× folder of emitter-coupled pairs, then 8× folding as a cascade of Gilbert multipliers
     - one fold-by-4 stage of nfet_01v8_lvt pairs, five pairs a folder with one out of range
   * - Interpolation
     - 4× after the first folder and 8× after the second, 32 in all
     - 2× resistive
   * - Distributed track-and-hold
     - after each folder
     - an sfth (switched nfet_01v8_lvt follower in deep n-well) on each folding signal
   * - Front track-and-hold
     - switched emitter follower with feedforward linearisation
     - nfet_01v8_lvt sampler and, on each ladder top, a folded flipped-voltage follower with a pull-up and a pull-down inside its loop
   * - Stage clocks
     - the clock generator shifts each stage's sampling phase until its input has settled
     - the sfth holds Δ (0.93 ns at tt) after CKG falls, on a delayed clock CKD, while the fine latches stay on CKG and the coarse latches on CKGB
   * - Comparators
     - bipolar first stage and CMOS second stage
     - nfet_01v8_lvt preamplifier with resistor loads and a StrongARM latch
   * - Latency
     - one clock cycle in the analog core
     - one clock cycle of analog latency, output at edge n+2
   * - Power
     - 2 W
     - 29.14 mW (power, tt, schematic)
   * - SNDR
     - 55.6 dB at 5 MHz, 51.6 dB at 100 MHz
     - 35.42 dB near fs/10 (sine, tt, schematic), 34 dB required
   * - DNL and INL
     - 0.41 and 1.1 LSB
     - 0.26 and 0.47 LSB (ramp, tt, schematic)

The MOS pairs change the two INL equations of the original's section III. Equation (1), the INL from the ladder's spread, keeps its form, and with 40 taps and a segment spread of about 0.4% it gives under 0.03 LSB. Equation (2), the INL from the tail currents' spread, takes half the pair's effective overdrive (tail current over transconductance, 77 to 108 mV over the corners) in place of the thermal voltage, because a MOS pair's transconductance is I/V_ov where a bipolar pair's is I/(2 V_T). The larger overdrive and the interpolation factor of 2 instead of 32 leave about 0.1 LSB of peak INL from tails of 0.6% spread (model, every corner). The CMOS pairs match worse than the original's bipolar pairs, so the pair and comparator offsets, not the tails, set the SNDR with mismatch.
