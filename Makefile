PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/cal_sar_cosim.so

.PHONY: all cosim system test unit signoff pending clean

all: cosim system

cosim: $(COSIM)

system: cosim
	signoff sim signoff/dpa915.toml system --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "open items (signoff/pending):"; cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
