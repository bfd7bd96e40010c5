# Lodex

Lodex is a 6-bit, 200 MS/s folding and interpolating analog-to-digital converter IP on SKY130 at 1.8 V, with one clock cycle of analog latency. It is the eye-monitor digitizer of a 10G retimer. It is powered only during adaptation windows, so it wakes from power-down within 40 ns and draws leakage only in between.

A front track-and-hold drives a differential res_high_po ladder that carries the signal. Eight fold-by-4 folders and ×2 resistive interpolation make sixteen folding signals. A switched source-follower track-and-hold (sfth) on each folding signal holds it for the next half period, so the preamplifiers and StrongARM latches get a settling window of their own while the front end takes the next sample. This distributed interstage track-and-hold, carried from the bipolar original to 1.8 V CMOS, is what sets the design apart. Four coarse comparators on the ladder set the MSB and catch over-range, and a synthesised encoder turns the cyclic thermometer code into offset binary.

```
            CLK  PD  IREF
             |   |    |
        +----v---v----v----+  CKG, CKGB, CKD, bias lines
        |    lodex_bias    |--------------------------------------------------------+
        +------------------+                                                        |
INP -50R-+  +----------+ OP,ON +--------------+ P0..39 +--------------+ F00..F15 +----------+ H00..H15 +-----------+ C00..C15
INN -50R-+->| lodex_tha|------>| lodex_ladder |------->| lodex_folder |--------->|lodex_sfth|--------->| lodex_cmp |---+
            +----------+       +--------------+ N0..39 +--------------+          |   x16    |          | x16 fine  |   |
                                      | taps 8, 16, 23, 31                       +----------+          +-----------+   v
                                      +------------------------------------------------------------->| lodex_cmp |-->lodex_encoder--> D5..D0, OVR
                                                                                                K0..K3| x4 coarse |
                                                                                                      +-----------+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | input | Differential input, 0.8 V peak-to-peak differential full scale, common mode 0.40 V ±25 mV, driven through 50 Ω per side |
| CLK | input | 200 MHz sampling clock, 1.8 V CMOS, 50% ±5% duty, edges up to 100 ps, sampled on the rising edge |
| PD | input | Power-down, active high, asynchronous; CLK may keep running |
| IREF | input | 20 µA reference current sunk by the IP. The figures hold for the testbenches' source, 0.5 V across a res_high_po of W = 0.69 µm, L = 52 µm, mirrored into the pin by a pfet_01v8 of W = 40 µm, L = 1 µm placed beside the IP. No capacitance may be added on the pin. A series switch opens IREF in power-down and the source then charges the pin to its rail, so a long wire, a pad or a filter capacitor on IREF makes wake-up fail. |
| D5..D0 | output | Offset-binary code, 0 at −FS/2 and 63 at +FS/2, launched by rising edge n+2 for the sample of rising edge n |
| OVR | output | High when the input lies outside full scale; D is then clamped to 0 or 63 |
| VDDA, VDDD | supply | 1.71 V to 1.89 V, analog and digital |
| VSS | ground | Common ground |

## Bias lines

lodex_bias mirrors IREF into one diode per line. Each line's current is set in lodex_bias alone, and the users copy the diode's density.

| Line | Diode current | Density | Users |
|---|---|---|---|
| VBP_THA | 100 µA (pfet_01v8, W = 24 µm, L = 0.35 µm) | 4.2 µA/µm | lodex_tha: two folded-loop sources, 0.75 mA each, and the follower's bias branches, 85 µA in all |
| VBN_LAD | 150 µA (nfet_01v8, W = 30 µm, L = 0.5 µm) | 5 µA/µm | two ladder sinks, 2.0 mA each |
| VBN_FOLD | 225 µA (three nfet_01v8 of W = 50 µm, L = 1 µm on 0.5 kΩ) | 1.5 µA/µm | forty folder tails, 75 µA each |
| VBN_SFTH | 180 µA (three nfet_01v8 of W = 20 µm, L = 1 µm on 1.25 kΩ) | 3 µA/µm | thirty-two sfth sources, 60 µA each while tracking |
| VBN_PRE | 60 µA (nfet_01v8, W = 20 µm, L = 0.5 µm) | 3 µA/µm | twenty preamp tails, 100 µA each |

The clock period and the clock timing of every testbench are set once, in benches/clock.spice, and the measurement scripts take the period from the clock edges in each record.

## Results

Figures come from one run of `.ci/run` on a clean clone of this tree (8 cores, 3405 s of wall time and 360 CPU minutes, with no other simulation on the machine; SIGNOFF OPEN for signoff/lodex.toml, 17 of 22 rows met, every failure pending and the three planted faults caught, and SIGNOFF PASS for signoff/lodex_folder.toml). Every block is simulated as its schematic except the folder array, which every whole-converter testbench simulates as its extracted layout, and the encoder, which runs as kit cells (latency, wake, power, pd) or as its gate-level netlist in cosimulation (ramp, sine). The model figures come from the model of errors and noise with its parameters from block decks at the same corner, which simulate the same netlists. The rows are the specification's, and the project's own rows follow them. Open rows and their reasons are listed in signoff/pending.

| Row | Limit | Figure | Bench | State |
|---|---|---|---|---|
| no_missing_codes | 0 codes | 0 at every corner, extracted folder array | ramp | met |
| latency | 0 samples | 0 (tt), 2 (ss_cold), 4 (ss_hot), 0 (ff_hot) of 26 levels late, one code each | latency | missed, pending |
| wake | at most 40 ns | 24.5 (tt), 32.3 (ss_cold), 28.5 (ss_hot), 21.9 ns (ff_hot), worst of four PD phases | wake | met |
| active_power | at most 30 mW | 29.07 mW (tt): front end 5.30, ladder 7.16, folders 5.61, sfth 2.64, comparators 6.04, bias and clocks 2.16, encoder 0.16 | power | met |
| pd_current | at most 5 uA | 0.98 uA (tt, 200 ns after PD; 2.95 uA from 100 ns) | pd | met |
| sndr | at least 34 dB | worst of 100 model converters a sample: 30.46 to 31.51 (tt), 32.95 to 32.96 (ss_cold, the third sample's run failed), 28.90 to 30.00 (ss_hot), 25.62 to 27.28 dB (ff_hot) | model | missed, pending |
| model_agreement_share | at most 25% | 8.7 (tt), 14.6 (ss_cold), 5.9 (ss_hot), 16.7% (ff_hot) of 288 ramp samples | ramp | met |
| model_agreement_size | at most 1 LSB | 1 LSB at every corner | ramp | met |
| tail_headroom | at least 0 mV | 184.6 (tt), 63.7 (ss_cold, a fine preamp tail), 111.8 (ss_hot), 118.3 mV (ff_hot, a folder tail) | ramp | met |
| convert_typical | at least 34 dB | 35.69 dB (tt), SFDR 41.3 dB | sine | met |
| convert | at least 34 dB | 35.69 (tt), 37.43 (ss_cold), 33.70 (ss_hot), 31.25 dB (ff_hot) | sine | missed at ss_hot and ff_hot, pending |
| encoder_bench, encoder_reset | 0 | 0 failures, 0 unknown bits | encoder_tb | met |
| encoder_setup, encoder_hold, encoder_route | at least 0 ns, 0 violations | met | encoder_flow | met |
| sndr_nyquist (stretch) | at least 33 dB | 25.60 to 32.71 dB over the corners, one run failed | model | missed |
| pd_current_hot (stretch) | at most 10 uA | 3.68 uA (ff_hot, 200 ns after PD; 4.92 uA from 100 ns) | pd | met |
| array_missing_codes | 0 codes | 0 at every corner | folder_array | met, extracted folder array alone |
| bias_wake_lines (own, case S2) | at most 20 ns | 16.5 (tt), 16.9 (ss_cold), 17.5 (ss_hot), 15.9 ns (ff_hot) | bias_block | met |
| late_step_ladder (own, case S1) | at most 3.75 mV | 1.65 (tt), 1.74 (ss_cold), 2.29 (ss_hot), 2.24 mV (ff_hot), read at the fall of CKD | ladder_block | met |
| tha_acquisition (own, F1) | at most 75 ps | 38.0 (tt), 44.2 (ss_cold), 51.6 (ss_hot), 34.2 ps (ff_hot) | tha_block | met |
| follower_overshoot (own, F2) | at most 10% | 6.70 (tt), 7.57 (ss_cold), 6.94 (ss_hot), 4.90% (ff_hot) | follower_loop | met |
| folder_pair_offset (own) | sigma at most 1.6 mV | 3.14 (tt), 3.83 mV (ff_hot), 30 samples, input-referred | pair_offset | missed, pending |
| comparator_offset (own) | sigma at most 1.2 mV | 1.26 (tt), 1.36 mV (ff_hot), 30 samples | cmp_offset | missed, pending |

The ramp shows every code at every corner. DNL and INL are 0.26 and 0.47 LSB at tt, 0.28 and 0.35 at ss_cold, 0.47 and 0.92 at ss_hot, and 0.52 and 1.23 LSB at ff_hot, with gain errors of -0.50%, +1.60%, +3.49% and -6.81%. The front end passes 0.81 of the input to the ladder tops at tt and 0.73 to 0.85 over the corners (tha_block), so the gain moves with corner more than the first front end's did, and the ladder is calibrated at tt (design notes, follower gain moves with corner). Its track bandwidth from the 50 ohm source to the hold node is 3.08 to 4.66 GHz, and a full-scale step during hold feeds through by 0.02 to 0.16 mV (tha_block). Each sfth now holds 0.93 ns (tt) to 1.17 ns (ss_hot) after CKG falls, on the delayed clock CKD, and the latency row's remaining misses are each one code on a level whose settled code is off by the front end's gain at ss_cold and ss_hot.

The model reproduces the transistors' ramp within 1 LSB, on at most 16.7% of the samples. With bench mismatch its SNDR falls short of 34 dB at every corner, and its largest edge error is the comparator term, most of it from the sfth followers' mismatch. The design notes give the budget and the attempts (model SNDR budget, latency on the revised front end).

The long runs that CI does not make (`make linearity-fine`, `make sweep-cm`, `make model-seeds`, `make crossed`) were recorded on the first front end and have not been run again on the revised one, and the design manual gives their figures with the front end they ran on. `make latency-duty` ran one of its twelve runs, on the first front end (ss_hot at 55 % duty, 20 misses); the latency bench at 45 and 55 % duty on the revised front end has not been run.

## Folder array layout

The folder array and its interpolation network are drawn by one Magic script, layout/lodex_folder.tcl, from the kit's device generators, and every whole-converter testbench simulates the extracted array (Magic's netlist with its parallel fingers merged and its couplings under 0.5 fF grounded, built by `make extracted`). signoff/lodex_folder.toml signs the array off on its own: DRC in Magic and KLayout, LVS, and the row array_missing_codes on the extracted netlist. The design manual (doc/design.rst) describes the layout and its extracted loads.

![Folder array layout](doc/folder_layout.png)

## Set-up

The PDK (sky130A under `$PDK_ROOT`), ngspice, Yosys, Icarus Verilog, OpenROAD with its flow scripts in `$FLOW_HOME`, Magic, netgen, KLayout (its Python module under `$PYTHON_EXE` draws the layout picture), and the sign-off command `signoff` must be on the machine. Python 3 needs NumPy, pytest and Matplotlib (the last for the datasheet's plots and their tests).

```
make sim     # whole converter at typical: sine (SNDR) and ramp (missing codes, DNL, INL, gain, offset) side by side
make test    # what CI runs: unit tests, then signoff run on every configuration
make crossed # block testbenches at the crossed corners of supply, temperature and passives, outside CI
make sweep-cm        # ramp and sine at an input common mode of 0.375 V and 0.425 V, ss_cold and ff_hot, outside CI
make linearity-fine  # ramp at 16 samples per LSB at tt, outside CI
make model-seeds     # the model with 30 mismatch samples at every corner, outside CI
make latency-duty    # the latency bench at 45 and 55 % CLK duty at ss_hot and the crossed corners, outside CI
make plots           # the datasheet's plots from the last whole signoff run and linearity-fine
```

`signoff` is the project's sign-off command, and the project needs it. It runs the benches at every corner named in signoff/lodex.toml and holds each figure to the specification. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block, and the top level lodex.spice |
| rtl/ | Encoder in SystemVerilog, its Yosys script and make rules |
| benches/ | Whole-converter testbenches, block testbenches in benches/blocks/ and the model's decks in benches/model/ |
| post/ | Measurement code that reads the benches' records |
| tb/ | Self-checking encoder testbench |
| flow/ | Encoder place and route on the kit's stock OpenROAD flow |
| signoff/ | Sign-off configuration, the locked limits, the open items, and in signoff/crossed/ the crossed corners that CI does not run |
| model/ | Model of errors and noise, its bench and the readers of its block decks (benches/model/) |
| tests/ | Unit tests of the measurement, model and netlist code, their cases, and planted faults |
| layout/ | Magic script of the folder array |
| scripts/ | Netlist conversion for the encoder, the merge of the drawn array's extracted netlist, the layout picture, the datasheet's plots, the crossed-corner runs and the CI run-time table |
| doc/ | Datasheet, design manual, design review, design notes and the plots |
