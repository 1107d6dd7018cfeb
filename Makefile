# the environment is made from requirements.txt only when it is missing, and PYTHON=... skips it
VENV = .venv
ifeq ($(origin PYTHON),undefined)
PYTHON = $(VENV)/bin/python
SETUP = $(PYTHON)
endif
ALMAR = $(PYTHON) -m almar
PASSIVES = miller_cap sense_cap nulling_resistor sense_resistor
GROUPS = input_pair fold_sources
LAID_OUT = $(GROUPS) $(PASSIVES)
CELLS = $(LAID_OUT) amplifier
SOURCES = $(wildcard almar/*.py almar/*/*.py)

NETLISTS = $(CELLS:%=build/spice/%.spice)
LAYOUTS = $(LAID_OUT:%=build/gds/%.gds)
GROUP_LAYOUTS = $(GROUPS:%=build/gds/%.gds)

JOBS ?= $(shell nproc)
TABLES = build/tables/tables.done
TABLE_SOURCES = almar/gmid/grid.py almar/gmid/sweep.py almar/gmid/build.py almar/gmid/lookup.py

.PHONY: all sizing netlists layout tables ring-check accuracy bench-tables bench-lookup test predictions signoff \
	predictions-after passive-values second-sizes check extracted-currents crossings montecarlo wake-study switch-noise clean

all: sizing netlists layout tables predictions

# the fresh sizing result goes under build/; sign-off holds it equal to the committed design/amplifier.json
sizing: build/design/amplifier.json

build/design/amplifier.json: $(TABLES) $(SOURCES) signoff/amplifier.limits.toml
	$(ALMAR) sizing amplifier --output $@

$(VENV)/bin/python:
	rm -rf $(VENV)
	python3 -m venv $(VENV) && $(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt \
		|| { rm -rf $(VENV); exit 1; }

netlists: $(NETLISTS)

layout: $(LAYOUTS)

build/spice/%.spice: $(SOURCES) design/amplifier.json | $(SETUP)
	$(ALMAR) netlist $* $@

build/gds/%.gds: $(SOURCES) design/amplifier.json | $(SETUP)
	$(ALMAR) layout $* $@

tables: $(TABLES)

$(TABLES): $(TABLE_SOURCES) | $(SETUP)
	rm -f $@
	$(ALMAR) tables --jobs $(JOBS)
	touch $@

accuracy: | $(SETUP)
	$(PYTHON) -m pytest -q -s tests/test_lookup_accuracy.py

bench-tables: | $(SETUP)
	$(ALMAR) bench-tables --jobs $(JOBS) --root build/bench

bench-lookup: $(TABLES)
	$(ALMAR) bench-lookup --jobs $(JOBS)

ring-check: $(GROUP_LAYOUTS)
	$(ALMAR) ring-check $(GROUP_LAYOUTS)

test: $(TABLES)
	$(PYTHON) -m pytest -q tests

signoff: sizing netlists layout
	signoff run signoff/amplifier.toml

# schematic against Magic's extraction of the MOS groups: drain currents at the five corners
extracted-currents: netlists layout
	signoff extract signoff/amplifier.toml $(GROUPS)
	for cell in $(GROUPS); do \
		$(PYTHON) tests/compare_extracted.py $$cell build/spice/$$cell.spice build/extracted/$$cell.spice || exit 1; \
	done

# the tables' I_D and gm of every sized device beside ngspice's operating point at the five corners
predictions: sizing netlists
	$(ALMAR) predictions

# reads sign-off's extracted netlists of the passives, so it rebuilds nothing
passive-values:
	$(ALMAR) passive-values $(PASSIVES)

# reads sign-off's report and values only, so it rebuilds nothing
predictions-after:
	$(ALMAR) predictions-after

# sign-off's benches over temperature and supply at the locked corners and at the crossings, outside CI;
# a condition without a figure stops make and a miss does not
crossings: netlists
	$(PYTHON) -m almar.crossings --jobs $(JOBS)

# op over 500 mismatch samples at tt, the two extreme corners and fs_hot_3v1, psrr and cmrr over 40 at the extreme
# corners, outside CI; SEED=n draws other samples than sign-off's seed 0, and a miss does not stop make
montecarlo: SEED ?= 1
montecarlo: netlists
	$(ALMAR) montecarlo --seed $(SEED) --jobs $(JOBS)

# the bias nodes through the wake bench at the five corners, outside CI
wake-study: netlists
	$(ALMAR) wake-study --jobs $(JOBS)

# a second size of each layout primitive through sign-off's drc, lvs and pex, and the passives' values, outside CI
second-sizes: | $(SETUP)
	PYTHONPATH=. $(PYTHON) tests/second_sizes.py

# the series switch's noise at tt, on the schematic only, because sign-off renumbers an extracted netlist's devices
switch-noise: netlists
	PYTHONPATH=. $(PYTHON) tests/switch_noise.py build/spice/amplifier.spice build/switch_noise

.PHONY: cm-spread sample-shifts replay-sample

# each sized device's share of the output common-mode spread at tt and ss_hot_low, outside CI
cm-spread: netlists
	$(ALMAR) cm-spread

# mismatch sample 47110013 of the op bench at fs_hot_3v1 on a checkout of 1207a03 under build/replay, and each
# device's threshold shift in it written to tests/cases, outside CI
sample-shifts: $(TABLES)
	$(ALMAR) sample-shifts

# that sample's threshold shifts replayed on the current netlist at fs_hot_3v1, outside CI
replay-sample: netlists
	$(ALMAR) replay-sample

check: test ring-check predictions signoff predictions-after passive-values

clean:
	rm -rf build
