SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: build typical corners check test signoff pending clean

build: build/cal_ctrl.vvp

build/cal_ctrl.vvp: rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

typical: build
	$(SIGNOFF) sim signoff/mairo.toml channel --corner tt

corners: build
	$(PYTHON) sweeps/corners.py

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(RUNS); do \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).txt; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: build test signoff pending

clean:
	rm -rf build
