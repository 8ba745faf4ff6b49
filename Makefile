SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: build gds reduced png couplings typical corners model sweeps logic record datasheet check test signoff pending clean

build: build/cal_ctrl.vvp

build/cal_ctrl.vvp: rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

gds: build/gds/filter_opamp.gds build/gds/comparator.gds build/gds/lna_ota.gds

build/gds/filter_opamp.gds: layout/filter_opamp.py
	$(KLAYOUT) -r layout/filter_opamp.py -rd gds=$@

build/gds/comparator.gds: layout/comparator.py
	$(KLAYOUT) -r layout/comparator.py -rd gds=$@

build/gds/lna_ota.gds: layout/lna_ota.py
	$(KLAYOUT) -r layout/lna_ota.py -rd gds=$@

# the drawn cells as Magic extracts them, then with their parallel fingers merged, which are the
# netlists that the channel's benches simulate
REDUCED := build/reduced/filter_opamp.spice build/reduced/lna_ota.spice build/reduced/comparator.spice

reduced: $(REDUCED)

build/extracted/%.spice: build/gds/%.gds spice/%.spice signoff/%.toml
	$(SIGNOFF) extract signoff/$*.toml $* --to build/extracted

build/reduced/%.spice: build/extracted/%.spice mairo/reduce.py
	$(PYTHON) -m mairo.reduce $< $@

png: doc/filter_opamp_layout.png doc/comparator_layout.png doc/lna_ota_layout.png

doc/filter_opamp_layout.png: layout/filter_opamp.py
	$(KLAYOUT) -r layout/filter_opamp.py -rd gds=build/gds/filter_opamp.gds -rd png=$@

doc/comparator_layout.png: layout/comparator.py
	$(KLAYOUT) -r layout/comparator.py -rd gds=build/gds/comparator.gds -rd png=$@

doc/lna_ota_layout.png: layout/lna_ota.py
	$(KLAYOUT) -r layout/lna_ota.py -rd gds=build/gds/lna_ota.gds -rd png=$@

# coupling of each twin net pair in the extracted op-amp, and the largest difference
couplings: gds
	$(SIGNOFF) extract signoff/filter_opamp.toml
	$(PYTHON) -m mairo.couplings build/extracted/filter_opamp.spice

typical: build gds reduced
	$(SIGNOFF) sim signoff/mairo.toml channel --corner tt
	$(SIGNOFF) sim signoff/mairo.toml lfp --corner tt

corners: build gds reduced
	$(PYTHON) sweeps/corners.py

model: build gds reduced
	$(SIGNOFF) sim signoff/mairo.toml model --corner tt

logic:
	$(PYTHON) benches/logic.py

# a missed row must not stop the record, so the sims may fail and sweeps.py judges what they left
sweeps: build gds reduced
	rm -rf build/sweeps build/sweeps-channel
	-$(SIGNOFF) sim signoff/mairo.toml model --corner tt,ss,ff -j 3 --out build/sweeps
	-$(SIGNOFF) sim signoff/mairo.toml channel --corner tt --out build/sweeps-channel
	$(PYTHON) sweeps/sweeps.py build/sweeps --values build/sweeps-channel/spec/values.csv

# the values of the last signoff run, kept for the datasheet
record:
	mkdir -p doc/records
	for name in $(basename $(notdir $(RUNS))); do \
	  test -f build/signoff/$$name/spec/values.csv || { echo "no signoff run of $$name: run make signoff first"; exit 1; }; \
	  { echo "# signoff run signoff/$$name.toml at commit $$(git rev-parse --short HEAD), copied by make record"; \
	    cat build/signoff/$$name/spec/values.csv; } > doc/records/$${name}_values.csv; \
	  { echo "# signoff run signoff/$$name.toml at commit $$(git rev-parse --short HEAD), copied by make record"; \
	    $(PYTHON) -c 'import csv, json, sys; checks = json.load(open(sys.argv[1]))["checks"]; \
	      out = csv.writer(sys.stdout, lineterminator="\n"); out.writerow(["check", "status", "item", "text"]); \
	      [out.writerow([name, checks[name]["status"], item["name"], item["text"]]) \
	       for name in ("drc", "lvs", "pex") if name in checks for item in checks[name]["items"]]' \
	      build/signoff/$$name/report.json; } > doc/records/$${name}_checks.csv; \
	done

datasheet: gds
	$(PYTHON) doc/datasheet.py

test:
	$(PYTHON) -m pytest -q tests

# One configuration at a time: the kit's PCell library writes a fixed file in /tmp when KLayout
# loads it, so two drawn cells' fault builds at once can break each other. The summary comes
# last, so that the end of the output names every failed item.
JOBS ?= 8

signoff: build gds reduced
	@mkdir -p build; for config in $(RUNS); do \
	  $(SIGNOFF) run $$config -j $(JOBS) 2>&1 | tee build/signoff-$$(basename $$config .toml).txt; \
	done; \
	status=0; echo "sign-off summary:"; for config in $(RUNS); do \
	  log=build/signoff-$$(basename $$config .toml).txt; \
	  grep -E '^ +(fail|error) |^(FAIL|ERROR) ' $$log || true; \
	  tail -n 1 $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: build test signoff pending

clean:
	rm -rf build
