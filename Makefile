PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/cal_sar_cosim.so

.PHONY: all cosim system logic reset test unit signoff pending clean
LOGIC_OUT ?= build/logic

all: cosim system

cosim: $(COSIM)

# vlnggen names the library after its first .v argument and writes it in the current folder
$(COSIM): rtl/cal_sar_cosim.v rtl/cal_sar.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module cal_sar_cosim ../../rtl/cal_sar_cosim.v ../../rtl/cal_sar.sv
	test -f $@

system: cosim
	signoff sim signoff/dpa915.toml system --corner tt

logic:
	mkdir -p $(LOGIC_OUT)
	iverilog -g2012 -o $(LOGIC_OUT)/cal_sar_tb.vvp rtl/cal_sar.sv tb/cal_sar_tb.sv
	vvp -n $(LOGIC_OUT)/cal_sar_tb.vvp

reset:
	mkdir -p $(LOGIC_OUT)
	iverilog -g2012 -o $(LOGIC_OUT)/cal_sar_reset_tb.vvp rtl/cal_sar.sv tb/cal_sar_reset_tb.sv
	vvp -n $(LOGIC_OUT)/cal_sar_reset_tb.vvp

unit:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "open items (signoff/pending):"; cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
