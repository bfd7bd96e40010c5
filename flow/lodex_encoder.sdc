set period 5.0

create_clock -name CKG -period $period [get_ports CKG]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set fine [get_ports {C00 C01 C02 C03 C04 C05 C06 C07 C08 C09 C10 C11 C12 C13 C14 C15}]
set coarse [get_ports {K0 K1 K2 K3}]
set outputs [all_outputs]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports CKG]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [concat $fine $coarse [get_ports PD]]
set_load 0.020 $outputs

# fine latches are clocked by CKG and settle 0.3 to 1.0 ns after its rising edge
set_input_delay -clock CKG -max 1.3 $fine
set_input_delay -clock CKG -min 0.25 $fine

# coarse latches are clocked by CKGB, half a period later
set_input_delay -clock CKG -max [expr {$period / 2 + 1.0}] $coarse
set_input_delay -clock CKG -min [expr {$period / 2 + 0.25}] $coarse

# D must be valid 1.5 ns after the edge that launches it
set_output_delay -clock CKG -max [expr {$period - 1.5}] $outputs
set_output_delay -clock CKG -min 0.0 $outputs

# PD is released together with the first CKG edge by the clock gating in lodex_bias, so its
# recovery cannot be met by construction; the codes of the first two edges after wake are discarded
set_input_delay -clock CKG 0.0 [get_ports PD]
set_false_path -from [get_ports PD]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
