PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := ac cmrr noise loop ssf startup tran trim

.PHONY: all build layout merged results test pytest trim vgs crossings balance clean

all: results

LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CROSSINGS := ss_cold_rlow sf_cold_rhigh fs_hot_rhigh ss_cold_highv ff_hot_lowv
SHORT_BENCHES := ac loop swing ssf startup noise tran cmrr

build: build/ctrl.spice layout merged build/model/cfia.osdi

# the behavioural model, loaded by the model bench with pre_osdi
build/model/cfia.osdi: model/cfia.va
	mkdir -p build/model
	openvaf model/cfia.va -o $@

.PHONY: model
model: build/model/cfia.osdi
	signoff sim signoff/abocfia.toml model --corner tt

# the drawn blocks' extraction with parallel fingers merged, simulated by signoff/abocfia.toml
merged: $(LAYOUTS:%=build/extracted/%_merged.spice)

build/extracted/%_merged.spice: build/layout/%.gds layout/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

layout: $(LAYOUTS:%=build/layout/%.gds)

# capacitance of every p net against its n net in each drawn block's extraction
balance: merged
	$(PYTHON) -m abocfia.balance $(LAYOUTS)

# each script runs in a folder of its own and writes CELL.gds there
build/layout/%.gds: layout/%.tcl
	rm -rf build/layout/$*
	mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) ../../../layout/$*.tcl </dev/null
	mv build/layout/$*/$*.gds $@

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
	$(PYTHON) -m abocfia.trim report build/signoff/abocfia.sim.trim/spec/trim

# the datasheet's plots and generated tables from a whole run (RUN) and the budget at tt
RUN ?= build/signoff/abocfia
BUDGET_CSV := build/signoff/abocfia.sim.budget/spec/budget/tt/budget.csv

.PHONY: plots budget datasheet wires
plots:
	$(PYTHON) doc/plot_datasheet.py $(RUN)

budget: build
	signoff sim signoff/abocfia.toml budget --corner tt
	$(PYTHON) -m abocfia.results_table --budget $(BUDGET_CSV)

# wire resistance at R_in's and R_fb's terminals, from Magic's resistance extraction
wires: layout
	$(PYTHON) -m abocfia.wires

datasheet: budget plots
	signoff sim signoff/abocfia.toml noise_devices --corner fs_hot --schematic
	$(PYTHON) -m abocfia.results_table --datasheet doc/datasheet.md $(RUN) $(BUDGET_CSV)

# crossings of the ranges that the locked corners leave out, one run each, no mismatch
crossings: build
	@mkdir -p build/crossings; status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in $(SHORT_BENCHES); do \
	    log=build/crossings/$$corner.$$bench.log; \
	    at=; [ $$bench = cmrr ] && at="--at g40=1"; \
	    signoff sim crossings/abocfia.toml $$bench --corner $$corner --samples 0 $$at >$$log 2>&1 || status=1; \
	    grep -E "^($$bench|row) " $$log || { echo "$$bench at $$corner printed nothing"; status=1; }; \
	  done; \
	done; \
	exit $$status

# gain with the transconductors' wire resistance: their rc extraction, fingers unmerged, ac at tt
# and at the worst gain corner; one such run takes over an hour, past the bench's default limit.
# Every run has a configuration of its own, so its run folder is its own and make -j4 runs them at once.
RC_CORNERS := tt ff_hot
RC_RUNS := $(foreach corner,$(RC_CORNERS),$(foreach g40,0 1,build/rc/ac_$(corner)_$(g40).log))

.PHONY: gain-rc
gain-rc: $(RC_RUNS)
	@grep -h -E "^(ac|row) " $(RC_RUNS)

build/rc/ac_%.log: signoff/abocfia.toml | build
	@mkdir -p build/rc
	sed -e 's|^extracted = "build/extracted/\(gm_[a-z]*\)_merged.spice"|parasitics = "rc"|' \
	    -e 's|^post = "python3 -m abocfia.post ac"|&\nminutes = 240|' $< >build/rc/rc_$*.toml
	test "$$(grep -c '^parasitics = "rc"' build/rc/rc_$*.toml)" = 2
	signoff sim build/rc/rc_$*.toml ac --corner $(subst _$(lastword $(subst _, ,$*)),,$*) --samples 0 \
	  --at g40=$(lastword $(subst _, ,$*)) >$@.part 2>&1; status=$$?; mv $@.part $@; \
	  grep -q "^ac " $@ && exit $$status; echo "ac printed nothing, see $@"; exit 1

# the gain rows over 20 mismatch samples at the same crossings
.PHONY: crossings-gain
crossings-gain: build
	@mkdir -p build/crossings; status=0; \
	for corner in $(CROSSINGS); do \
	  for g40 in 0 1; do \
	    log=build/crossings/$$corner.ac.g40_$$g40.samples.log; \
	    signoff sim crossings/abocfia.toml ac --corner $$corner --samples 20 --at g40=$$g40 >$$log 2>&1 || status=1; \
	    grep -E "^row gain_err_$$((20 + 20 * g40))db" $$log || { echo "ac at $$corner printed no gain row"; status=1; }; \
	  done; \
	done; \
	exit $$status

# cmrr_40db over draws beyond CI's 20, at the corners where the tail binds
TAIL_CORNERS := sf_cold ss_cold
TAIL_SEED := 1
TAIL_SAMPLES := 100

.PHONY: cmrr-tail
cmrr-tail: build
	@mkdir -p build/cmrr-tail; status=0; \
	for corner in $(TAIL_CORNERS); do \
	  log=build/cmrr-tail/$$corner.log; \
	  signoff sim signoff/abocfia.toml cmrr --corner $$corner --samples $(TAIL_SAMPLES) --seed $(TAIL_SEED) \
	    --at g40=1 --out build/cmrr-tail/$$corner >$$log 2>&1 || status=1; \
	  grep -E "^row cmrr_40db," $$log || { echo "cmrr at $$corner printed no row"; status=1; }; \
	done; \
	exit $$status

.PHONY: logic flow
logic:
	signoff sim signoff/abocfia.toml logic

flow:
	signoff sim signoff/abocfia.toml flow

vgs:
	$(PYTHON) -m abocfia.vgs_corners

clean:
	rm -rf build
