PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := ac cmrr noise loop ssf startup tran trim

.PHONY: all build results test pytest trim vgs clean

all: results

build: build/ctrl.spice

build/ctrl.spice: rtl/ctrl.sv rtl/synth_ctrl.ys
	mkdir -p build
	yosys -q -s rtl/synth_ctrl.ys

results: build
	$(PYTHON) -m abocfia.results $(BENCHES)

# every configuration is run, then the tests, and any failure fails the target
test: build
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== pytest"; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

trim: build
	signoff sim signoff/abocfia.toml trim --corner tt --samples 2

vgs:
	$(PYTHON) -m abocfia.vgs_corners

clean:
	rm -rf build
