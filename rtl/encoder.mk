ENCODER_BUILD := build/encoder
ENCODER_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
ENCODER_LIBERTY := $(ENCODER_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
ENCODER_CELL_SPICE := $(ENCODER_KIT)/spice/sky130_fd_sc_hd.spice
ENCODER_CELL_VERILOG := $(ENCODER_KIT)/verilog/primitives.v $(ENCODER_KIT)/verilog/sky130_fd_sc_hd.v
ENCODER_PORTS := CKG PD C00 C01 C02 C03 C04 C05 C06 C07 C08 C09 C10 C11 C12 C13 C14 C15 \
                 K0 K1 K2 K3 D0 D1 D2 D3 D4 D5 OVR

# subcircuit name of the d_cosim encoder; the pair file always carries lodex_encoder_cosim,
# so that one deck can hold it beside the kit-cell lodex_encoder
ENCODER_COSIM_SUBCKT ?= lodex_encoder
# d_cosim output delay, set to the kit-cell clock-to-output measured at the slow corners
ENCODER_COSIM_DELAY ?= 400p

ENCODER_NETLIST := $(ENCODER_BUILD)/lodex_encoder.v
ENCODER_OUTPUTS := $(ENCODER_NETLIST) \
                   $(ENCODER_BUILD)/lodex_encoder_cells.spice \
                   $(ENCODER_BUILD)/lodex_encoder.vvp \
                   $(ENCODER_BUILD)/lodex_encoder_cosim.spice \
                   $(ENCODER_BUILD)/lodex_encoder_cosim_pair.spice

.PHONY: encoder encoder-tb encoder-tb-gates encoder-cosim-bench encoder-flow encoder-clean

encoder: $(ENCODER_OUTPUTS)

$(ENCODER_NETLIST): rtl/lodex_encoder.sv rtl/lodex_encoder.tcl
	@mkdir -p $(ENCODER_BUILD)
	ENCODER_LIBERTY=$(ENCODER_LIBERTY) ENCODER_OUT=$(ENCODER_BUILD) \
	  yosys -q -l $(ENCODER_BUILD)/yosys.log -c rtl/lodex_encoder.tcl

$(ENCODER_BUILD)/lodex_encoder_cells.spice: $(ENCODER_NETLIST) scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< --cells $(ENCODER_CELL_SPICE) \
	  --ports "$(ENCODER_PORTS)" -o $@

# $$ROOT stays in the file: the sign-off command puts the project root in its place
$(ENCODER_BUILD)/lodex_encoder_cosim.spice: $(ENCODER_NETLIST) scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< --cosim '$$ROOT/$(ENCODER_BUILD)/lodex_encoder.vvp' \
	  --wrapper $(ENCODER_BUILD)/lodex_encoder_cosim.v --name $(ENCODER_COSIM_SUBCKT) \
	  --logic-delay $(ENCODER_COSIM_DELAY) --ports "$(ENCODER_PORTS)" -o $@

$(ENCODER_BUILD)/lodex_encoder_cosim_pair.spice: $(ENCODER_NETLIST) scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< --cosim '$$ROOT/$(ENCODER_BUILD)/lodex_encoder.vvp' \
	  --name lodex_encoder_cosim \
	  --logic-delay $(ENCODER_COSIM_DELAY) --ports "$(ENCODER_PORTS)" -o $@

$(ENCODER_BUILD)/lodex_encoder.vvp: $(ENCODER_BUILD)/lodex_encoder_cosim.spice $(ENCODER_NETLIST)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -s lodex_encoder_cosim -o $@ \
	  $(ENCODER_BUILD)/lodex_encoder_cosim.v $(ENCODER_NETLIST) $(ENCODER_CELL_VERILOG) \
	  > $(ENCODER_BUILD)/iverilog.log 2>&1 || { cat $(ENCODER_BUILD)/iverilog.log; exit 1; }

encoder-tb:
	tb/run_encoder_tb.sh

encoder-tb-gates: $(ENCODER_NETLIST)
	tb/run_encoder_tb.sh --gates

encoder-cosim-bench: encoder
	$(SIGNOFF) sim $(CONFIG) encoder_cosim --corner tt

encoder-flow:
	flow/run.sh

encoder-clean:
	rm -rf $(ENCODER_BUILD)
