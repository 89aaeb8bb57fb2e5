PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/cal_sar_cosim.so

.PHONY: all cosim layout plot datasheet system model model_rerun logic reset flow test unit signoff pending crossed clean
DRAWN := driver main_cell peak_cell
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LOGIC_OUT ?= build/logic
FLOW_OUT ?= build/flow

all: cosim layout system

cosim: $(COSIM)

# vlnggen names the library after its first .v argument and writes it in the current folder
$(COSIM): rtl/cal_sar_cosim.v rtl/cal_sar.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module cal_sar_cosim ../../rtl/cal_sar_cosim.v ../../rtl/cal_sar.sv
	test -f $@

# magic goes on after a script error, so a missing netlist is the sign of one
layout:
	rm -rf build/layout
	mkdir -p build
	$(MAGIC) layout/core.tcl < /dev/null > build/layout.log 2>&1 || (cat build/layout.log; exit 1)
	for cell in $(DRAWN); do \
		test -f build/layout/$$cell.magic.spice || { grep -i error build/layout.log; exit 1; }; \
		$(PYTHON) -m layout.merge $$cell spice/$$cell.sp build/layout/$$cell.magic.spice build/layout/$$cell.spice || exit 1; \
	done

plot: layout
	$(PYTHON_EXE) layout/plot.py doc/core.png $(foreach cell,$(DRAWN),build/layout/$(cell).gds)

# curves of doc/datasheet.rst from the folder of a whole run, the one that holds spec/
RUN ?= build/signoff/dpa915
RUN_NAME ?= signoff run signoff/dpa915.toml at $(shell git rev-parse --short HEAD)

datasheet:
	$(PYTHON) -m doc.plots $(RUN) --out doc --name "$(RUN_NAME)"

system: cosim layout
	signoff sim signoff/dpa915.toml system --corner tt

# block runs, the real-number model and the whole IP to compare with, at one corner
CORNER ?= tt
MODEL_DIR ?= build/signoff/dpa915.sim.model/spec/model/$(CORNER)

model: cosim layout
	signoff sim signoff/dpa915.toml model --corner $(CORNER)

# the model's sweeps and two-tone run again, on the parameters that the model bench left in MODEL_DIR
model_rerun:
	test -f $(MODEL_DIR)/model_params.txt || { echo "no $(MODEL_DIR)/model_params.txt, run make model first"; exit 1; }
	iverilog -g2012 -o $(MODEL_DIR)/model.vvp model/dpa915.sv model/dpa915_tb.sv
	cd $(MODEL_DIR) && vvp -n model.vvp

logic:
	mkdir -p $(LOGIC_OUT)
	iverilog -g2012 -o $(LOGIC_OUT)/cal_sar_tb.vvp rtl/cal_sar.sv tb/cal_sar_tb.sv
	vvp -n $(LOGIC_OUT)/cal_sar_tb.vvp

reset:
	mkdir -p $(LOGIC_OUT)
	iverilog -g2012 -o $(LOGIC_OUT)/cal_sar_reset_tb.vvp rtl/cal_sar.sv tb/cal_sar_reset_tb.sv
	vvp -n $(LOGIC_OUT)/cal_sar_reset_tb.vvp

flow:
	flow/cal_sar.sh $(FLOW_OUT)

unit:
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# each block's shortest bench at the crossed corners, outside ci; one bench a job,
# because runs of one bench share a run folder
CROSSED_CORNERS := ss_cold_2v0 ff_hot_1v7 ss_hot_fast_passives ss_cold_fast_passives ff_cold_slow_passives ff_hot_slow_passives
CROSSED_BENCHES := driver_stage power_stage main_cell_stage peak_cell_stage peak_off comparator_latch calibration

crossed: cosim layout
	rm -rf build/crossed
	mkdir -p build/crossed
	$(MAKE) -j3 $(foreach bench,$(CROSSED_BENCHES),build/crossed/$(bench).log)
	@grep -h "^row \|failed at" build/crossed/*.log

build/crossed/%.log:
	@for corner in $(CROSSED_CORNERS); do \
		signoff sim corners/crossed.toml $* --corner $$corner --samples 0 || echo "$* failed at $$corner"; \
		cp -r build/signoff/crossed.sim.$*/spec/$*/$$corner build/crossed/$*.$$corner; \
	done > $@ 2>&1

pending:
	@echo "open items (signoff/pending):"; cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
