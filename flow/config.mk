export DESIGN_NAME = lodex_encoder
export DESIGN_NICKNAME = lodex_encoder
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ENCODER_SOURCE)/rtl/lodex_encoder.sv
export SDC_FILE = $(ENCODER_SOURCE)/flow/lodex_encoder.sdc
# the flow unsets SDC_FILE before the post-CTS hook runs
export ENCODER_SDC = $(SDC_FILE)

# a port buffer behind each output register costs 0.25 ns at the slow corner, and the
# registers drive the 20 fF pad load themselves
export DONT_BUFFER_PORTS = 1

export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.45

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# timing is repaired once the tree is built, against the SDC read again with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ENCODER_SOURCE)/flow/post_cts.tcl

export NUM_CORES = 2
