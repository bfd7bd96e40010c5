# Lodex

Lodex is a 6-bit, 200 MS/s folding and interpolating analog-to-digital converter IP on SKY130 at 1.8 V, with one clock cycle of analog latency. It is the eye-monitor digitizer of a 10G retimer. It is powered only during adaptation windows, so it wakes from power-down within 40 ns and draws leakage only in between.

A front track-and-hold drives a differential res_high_po ladder that carries the signal. Eight fold-by-4 folders and ×2 resistive interpolation make sixteen folding signals. A switched source-follower track-and-hold (sfth) on each folding signal holds it for the next half period, so the preamplifiers and StrongARM latches get a settling window of their own while the front end takes the next sample. This distributed interstage track-and-hold, carried from the bipolar original to 1.8 V CMOS, is what sets the design apart. Four coarse comparators on the ladder set the MSB and catch over-range, and a synthesised encoder turns the cyclic thermometer code into offset binary.

```
            CLK  PD  IREF
             |   |    |
        +----v---v----v----+  CKG, CKGB, bias lines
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

## Results

RESULTS_TABLE

## Set-up

The PDK (sky130A under `$PDK_ROOT`), ngspice, Yosys, Icarus Verilog, OpenROAD with its flow scripts in `$FLOW_HOME`, and the sign-off command `signoff` must be on the machine. Python 3 needs NumPy and pytest.

```
make sim     # whole converter at typical: sine (SNDR) and ramp (missing codes, DNL, INL)
make test    # what CI runs: unit tests, then signoff run on every configuration
```

`signoff` is the project's sign-off command, and the project needs it. It runs the benches at every corner named in signoff/lodex.toml and holds each figure to the specification. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block, and the top level lodex.spice |
| rtl/ | Encoder in SystemVerilog, its Yosys script and make rules |
| benches/ | Whole-converter testbenches, and block testbenches in benches/blocks/ |
| post/ | Measurement code that reads the benches' records |
| tb/ | Self-checking encoder testbench |
| flow/ | Encoder place and route on the kit's stock OpenROAD flow |
| signoff/ | Sign-off configuration, the locked limits and the open items |
| tests/ | Unit tests of the measurement and netlist code, their cases, and planted faults |
| doc/ | Design review and design notes |
