SIGNOFF ?= signoff
CONFIG := signoff/lodex.toml
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all sim sim-sine sim-ramp test pytest signoff pending clean sweep-cm linearity-fine model-seeds plots crossed latency-duty layout picture extracted

all: encoder layout extracted

include rtl/encoder.mk

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# folder array, drawn by its Magic script
layout: build/layout/lodex_folder.gds

build/layout/lodex_folder.gds: layout/lodex_folder.tcl
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/lodex_folder.tcl > build/layout/lodex_folder.log 2>&1
	@test -s $@

# folder array for the whole-converter testbenches: Magic's netlist with its fingers merged and couplings
# under 0.5 fF grounded, which parses in two thirds of the time
extracted: build/extracted/lodex_folder_merged.spice

build/extracted/lodex_folder_merged.spice: build/layout/lodex_folder.gds scripts/merge_extracted.py
	$(SIGNOFF) extract signoff/lodex_folder.toml lodex_folder > build/layout/lodex_folder_extract.log
	$(PYTHON) scripts/merge_extracted.py build/extracted/lodex_folder.spice $@ --threshold-ff 0.5

# doc/folder_layout.png is committed; remake it after a layout change
picture: layout
	$(PYTHON_EXE) scripts/folder_picture.py

# main job: the whole converter at typical, sine and ramp side by side, each printed as it ends
sim: all
	@echo "sine and ramp at tt, side by side: about 10 and 18 minutes, two ngspice runs each"
	@$(MAKE) -s -j2 -O sim-sine sim-ramp

sim-sine sim-ramp: sim-%:
	$(SIGNOFF) sim $(CONFIG) $* --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending || true

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration whole; only PASS and OPEN (all failures pending) let CI through
test: all pytest pending
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config | tee build/signoff-$$name.log; \
	  tail -n 1 build/signoff-$$name.log | grep -qE '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

clean:
	rm -rf build

# longer runs, whose results are recorded in doc/: ramp and sine at the ends of the input common-mode range
sweep-cm: all
	$(SIGNOFF) sim $(CONFIG) ramp --corner ss_cold --at vcm=0.375,0.425
	$(SIGNOFF) sim $(CONFIG) ramp --corner ff_hot --at vcm=0.375,0.425
	$(SIGNOFF) sim $(CONFIG) sine --corner ss_cold --at vcm=0.375,0.425
	$(SIGNOFF) sim $(CONFIG) sine --corner ff_hot --at vcm=0.375,0.425

# the ramp at 16 samples per LSB at typical, four segments side by side, about 40 minutes on four cores
linearity-fine: all
	$(SIGNOFF) sim $(CONFIG) ramp_fine --corner tt --out build/signoff/ramp_fine

# the model with 30 mismatch samples at every corner, two samples at a time
model-seeds: all
	$(SIGNOFF) sim $(CONFIG) model --samples 30 -j 2 --out build/signoff/model_seeds

# the datasheet's plots, from the records of a whole signoff run and of linearity-fine; doc/*.png are committed
plots:
	$(PYTHON) scripts/datasheet_plots.py --run build/signoff/lodex --fine build/signoff/ramp_fine

# block testbenches at the crossed corners of the supply, temperature and passives ranges, outside CI
crossed: layout
	SIGNOFF=$(SIGNOFF) scripts/crossed.sh signoff/crossed/runs

# the latency bench at 45 % and 55 % CLK duty, at ss_hot and the crossed corners, outside CI; a shorter list
# can be given as LATENCY_DUTY_RUNS
LATENCY_DUTY_RUNS ?= signoff/crossed/latency_duty

latency-duty: all
	SIGNOFF=$(SIGNOFF) scripts/crossed.sh $(LATENCY_DUTY_RUNS)
