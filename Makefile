# Bypass LNA build

SHELL := bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/bypass_lna.toml
CORE_CONFIG := signoff/lna_core.toml
CROSSINGS_CONFIG := signoff/crossings.toml
DRIVER_CONFIG := signoff/mode_driver.toml
TOLERANCE_CONFIG := signoff/tolerance.toml
JOBS ?= $(shell nproc)
BENCHES := sp_gain sp_bypass sp_atten noise p1db_gain p1db_bypass p1db_atten power modes function junctions model
CELLS := lna_core mode_driver
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)

# xschem wants a writable ~/.xschem, so it gets a home of its own under build/.
# The kit rc file reads PDK, which may name another kit in the shell.
XSCHEM := HOME=$(CURDIR)/build/xschem_home PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlist venv test sim check crossings tolerance clean layout picture model datasheet records release

all: netlist venv

# netlist the leaf cells
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(SCHEMATICS) | build/xschem_home/.xschem
	@mkdir -p build/xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }
	@! grep -q "IS MISSING" $@ || { echo "netlist of $* misses a symbol"; rm -f $@; exit 1; }

build/xschem_home/.xschem:
	mkdir -p $@

# drawn core: KLayout builds the device cells, Magic places and wires them
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/lna_core.gds build/layout/mode_driver.gds

build/layout/lna_core.gds: layout/lna_core.tcl layout/drawing.tcl layout/devices.py
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

build/layout/mode_driver.gds: layout/mode_driver.tcl layout/drawing.tcl layout/devices.py
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mode_driver.tcl < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# pictures of the layouts for the documentation
picture: build/layout/lna_core.gds build/layout/mode_driver.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd cell=mode_driver -rd height=520 \
		-r layout/picture.py

# behavioural model
model: build/model/bypass_lna.osdi

build/model/bypass_lna.osdi: model/bypass_lna.va
	@mkdir -p build/model
	openvaf $< -o $@

# datasheet plots and tables from the last sign-off run
DATASHEET_RUN := build/signoff/bypass_lna

datasheet: venv
	$(PY) doc/datasheet.py $(DATASHEET_RUN)

# analysis environment
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# measurement tests
test: venv
	$(VENV)/bin/pytest -v tests

# every bench once at the typical corner, side by side, then a table of what each printed
# The table is printed even when a row misses, and make then exits with signoff's status.
sim: netlist venv layout model
	@mkdir -p build/sim
	@status=0; \
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) $(BENCHES) --corner tt --samples 0 | tee build/sim/sim.log \
		|| status=$$?; \
	echo "== figures at tt (lna_core and mode_driver extracted from their layouts)"; \
	for bench in $(BENCHES); do \
		grep -h "^$$bench tt: " build/sim/sim.log || echo "$$bench tt: no figures"; \
	done; \
	missed=$$(awk '/^row [^ ]+, / && $$3 != "met" { sub(/,$$/, "", $$2); print $$2 }' build/sim/sim.log); \
	if [ -n "$$missed" ]; then echo "== rows not met at tt:" $$missed; fi; \
	if [ $$status -ne 0 ]; then echo "== signoff sim exited $$status"; fi; \
	exit $$status

# build, tests and the whole sign-off of the five configurations
check: netlist venv test layout model
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(DRIVER_CONFIG)
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CROSSINGS_CONFIG)
	$(SIGNOFF) run $(TOLERANCE_CONFIG)

# release sign-off of every configuration, core and driver first
# Every configuration runs even after one fails, so that one pass gives every verdict; make
# then exits with the first failing status. The last lines of each run stay in build/release.
RELEASE_CONFIGS := $(CORE_CONFIG) $(DRIVER_CONFIG) $(CONFIG) $(CROSSINGS_CONFIG) $(TOLERANCE_CONFIG)

release: netlist venv layout model
	@mkdir -p build/release
	@first=0; \
	for config in $(RELEASE_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run --release $$config"; \
		status=0; \
		$(SIGNOFF) run --release $$config 2>&1 | tee build/release/$$name.out || status=$$?; \
		{ tail -n 40 build/release/$$name.out; echo "signoff run --release $$config exited $$status"; } \
			> build/release/$$name.log; \
		rm -f build/release/$$name.out; \
		if [ $$status -ne 0 ] && [ $$first -eq 0 ]; then first=$$status; fi; \
	done; \
	for config in $(RELEASE_CONFIGS); do tail -n 1 build/release/$$(basename $$config .toml).log; done; \
	exit $$first

# short benches at the crossings of the ranges, as signed off in CI
crossings: netlist venv layout
	$(SIGNOFF) run $(CROSSINGS_CONFIG)

# S-parameter benches with the coils 3% off and 25 fF at the ports, as signed off in CI
tolerance: netlist venv layout
	$(SIGNOFF) run $(TOLERANCE_CONFIG)

# records too long for CI, on the model at five corners and on the transistors at tt
RECORD_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
MODEL_RUNS := build/signoff/bypass_lna.sim.model

# signoff sim exits non-zero when any corner's model bench fails, which can happen after the
# card is written, so its status is kept in the log and records.py fails on a missing card.
records: netlist venv layout model
	@mkdir -p build/records
	start=$$(date +%s); \
	{ $(SIGNOFF) sim -j 2 $(CONFIG) model --corner $(RECORD_CORNERS) || echo "signoff sim exited $$?"; } \
		| tee build/records/model_cards.log; \
	$(PY) model/records.py --runs $(MODEL_RUNS) --corners $(RECORD_CORNERS) --transistors tt \
		--card-log build/records/model_cards.log --since $$start --out doc/records.rst

clean:
	rm -rf build
