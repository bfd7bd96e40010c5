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
| IREF | input | 20 µA reference current sunk by the IP, made as V/R on a res_high_po resistor; opened by a series switch in power-down |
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

Figures come from one run of `.ci/run` on a clean clone of this tree (8 cores, 2373 s of wall time and 260 CPU minutes, with no other simulation on the machine; SIGNOFF OPEN for signoff/lodex.toml, 14 of 20 rows met and every failure pending, and SIGNOFF PASS for signoff/lodex_folder.toml, the four planted faults caught). Every block is simulated as its schematic except the folder array, which every whole-converter testbench simulates as its extracted layout, and the encoder, which runs as kit cells (latency, wake, power, pd) or as its gate-level netlist in cosimulation (ramp, sine). The model figures come from the model of errors and noise with its parameters from block decks at the same corner, which simulate the same netlists. The rows are the specification's, and the project's own rows follow them. Open rows and their reasons are listed in signoff/pending.

| Row | Limit | Figure | Bench | State |
|---|---|---|---|---|
| no_missing_codes | 0 codes | 0 at every corner, extracted folder array | ramp | met |
| latency | 0 samples | 20 (tt), 20 (ss_cold), 20 (ss_hot), 17 (ff_hot) of 26 levels late | latency | missed, pending |
| wake | at most 40 ns | 24.5 (tt), 29.8 (ss_cold), 27.3 (ss_hot), 28.1 ns (ff_hot), worst of four PD phases | wake | met |
| active_power | at most 30 mW | 29.14 mW (tt), 28.98 analog and 0.16 digital | power | met |
| pd_current | at most 5 uA | 1.09 uA (tt, 200 ns after PD; 2.29 uA from 100 ns) | pd | met |
| sndr | at least 34 dB | worst of 100 model converters a sample, three samples a corner: 30.16 to 32.32 (tt), 31.68 to 33.62 (ss_cold), 27.84 to 30.28 (ss_hot), 26.64 to 28.80 dB (ff_hot) | model | missed, pending |
| model_agreement_share | at most 25% | 8.7 (tt), 7.3 (ss_cold), 7.6 (ss_hot), 3.8% (ff_hot) of 288 ramp samples | ramp | met |
| model_agreement_size | at most 1 LSB | 1 LSB at every corner | ramp | met |
| tail_headroom | at least 0 mV | 95.5 (tt), 67.6 (ss_cold, a fine preamp tail), 90.8 (ss_hot), 34.4 mV (ff_hot, a folder tail) | ramp | met |
| convert_typical | at least 34 dB | 35.42 dB (tt), SFDR 39.1 dB | sine | met |
| convert | at least 34 dB | 35.42 (tt), 35.98 (ss_cold), 33.02 (ss_hot), 30.98 dB (ff_hot) | sine | missed at ss_hot and ff_hot, pending |
| encoder_bench, encoder_reset | 0 | 0 failures, 0 unknown bits | encoder_tb | met |
| encoder_setup, encoder_hold | at least 0 ns | 0.061 ns, 0.262 ns (slow and fast Liberty, 5% derate) | encoder_flow | met |
| encoder_route | 0 violations | 0 | encoder_flow | met |
| sndr_nyquist (stretch) | at least 33 dB | 30.14 to 31.93 (tt), 30.57 to 32.21 (ss_cold), 27.56 to 29.53 (ss_hot), 27.18 to 29.05 dB (ff_hot) | model | missed |
| pd_current_hot (stretch) | at most 10 uA | 3.55 uA (ff_hot, 200 ns after PD; 4.98 uA from 100 ns) | pd | met |
| array_missing_codes | 0 codes | 0 at every corner | folder_array | met, extracted folder array alone |
| bias_wake_lines (own, case S2) | at most 20 ns | 15.4 (tt), 18.2 (ss_cold), 19.7 (ss_hot), 16.1 ns (ff_hot) | bias_block | met, 0.3 ns to spare at ss_hot |
| late_step_ladder (own, case S1) | at most 3.75 mV | 18.2 (tt), 43.0 (ss_cold), 54.2 (ss_hot), 15.2 mV (ff_hot) | ladder_block | missed, pending |
| folder_pair_offset (own) | sigma at most 1.6 mV | 4.68 (tt), 5.14 mV (ff_hot), 30 samples, input-referred | pair_offset | missed, pending |
| comparator_offset (own) | sigma at most 1.2 mV | 1.66 (tt), 1.70 mV (ff_hot), 30 samples | cmp_offset | missed, pending |

The ramp shows every code at every corner. DNL and INL are 0.26 and 0.47 LSB at tt, 0.26 and 0.42 at ss_cold, 0.27 and 0.67 at ss_hot, and 0.29 and 1.25 LSB at ff_hot, with gain errors of -0.85%, -2.16%, -0.46% and +0.78% and offsets under 0.03 LSB. The ramp also prints the least margin of each stage, which the datasheet lists. The folder testbench at ff_hot still gives 5.5 mV rms of systematic crossing error, 8.6 mV at the full-scale edges. It comes from the end pairs of each folder, whose neighbour on one side only leaves its off current and the change of its tail current uncancelled, and it accounts for nearly all of the sine's loss at ff_hot (design notes, crossing error at the ends of the folders).

The model reproduces the transistors' ramp within 1 LSB, on at most 8.7% of the samples. With bench mismatch its SNDR falls short of 34 dB at every corner. Its largest edge error at every corner is the comparator term, 2.4 to 7.8 mV rms at the input, most of it from the sfth followers' mismatch at a folding signal that crosses at 0.47 to 0.75 V/V. The static end-pair error (0.9 to 5.3 mV rms) and the folder pairs (1.6 to 3.4 mV rms after the interpolation ring's averaging) follow, and the tails and the ladder add 1.3 and 0.5 mV rms at most. The noise estimate from .noise is 0.44 to 0.78 mV rms. The design notes give the budget and the attempts (model SNDR budget, offset at the comparator includes the sfth pair).

The long runs that CI does not make ran once each, and the design manual records them: `make linearity-fine` (no missing code, DNL 0.12 and INL 0.37 LSB at tt at 16 samples per LSB), `make sweep-cm` (every code and every tail saturated at an input common mode of 0.375 V and 0.425 V at ss_cold and ff_hot, the model within the agreement limits, the sine at ff_hot at 30.69 and 31.36 dB) and `make model-seeds` (worst SNDR from 23.85 dB at ff_hot to 33.89 dB at ss_cold over 30 samples a corner, none at 34 dB). The model prints SNDR against input frequency at every run, and the datasheet (doc/datasheet.rst) plots it.

Wall minutes of each testbench in that run, its ngspice runs added up. Every run has one thread, the ramp and the sine run two segments each and the model up to three decks side by side, so these overstate CPU minutes (358 wall minutes in all against 260 CPU minutes). A run on an earlier commit, whose simulations differed only in where the model placed the ladder settling, took 1565 s and 183 CPU minutes on the same machine and gave the same figures but for the model's, so the machine's speed varied by about 40% between the two runs. A last run after a change to the comparator deck's reader alone gave the same figures in 2754 s and 317 CPU minutes.

| Bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ramp, with the model's two decks | 30.0 | 30.1 | 30.3 | 29.1 |
| sine | 19.7 | 20.6 | 20.7 | 18.0 |
| latency | 11.0 | 10.9 | 9.8 | 10.5 |
| wake, four phases | 11.3 | 8.1 | 7.1 | 7.7 |
| model, three samples | 10.3 | 9.3 | 9.2 | 14.4 |
| power | 4.0 | | | |
| pd | 2.9 | | | 3.9 |
| bias_block | 1.8 | 1.3 | 1.1 | 1.3 |
| ladder_block | 0.3 | 0.4 | 0.4 | 0.5 |
| pair_offset, 30 samples | 1.5 | | | 1.2 |
| cmp_offset, 30 samples | 9.3 | | | 6.3 |
| encoder_tb, encoder_flow | 0.1, 3.1 | | | |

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
