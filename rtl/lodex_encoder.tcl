yosys -import

set liberty $::env(ENCODER_LIBERTY)
set out_dir $::env(ENCODER_OUT)
set source_dir [file dirname [info script]]

# multi-supply and probe cells have pins that the netlist converter cannot tie
set dont_use {-dont_use *lpflow* -dont_use *probe*}

read_slang $source_dir/lodex_encoder.sv
hierarchy -check -top lodex_encoder
synth -top lodex_encoder -flatten

dfflibmap -liberty $liberty {*}$dont_use
opt
abc -liberty $liberty {*}$dont_use
opt_clean

setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

# the cells are read only now because loading them before synthesis reorders the module ports
read_liberty -lib $liberty
insbuf -buf sky130_fd_sc_hd__buf_2 A X

check -assert -noinit
tee -q -o $out_dir/lodex_encoder_cells.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out_dir/lodex_encoder.v
