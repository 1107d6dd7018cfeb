# the environment is made from requirements.txt only when it is missing, and PYTHON=... skips it
VENV = .venv
ifeq ($(origin PYTHON),undefined)
PYTHON = $(VENV)/bin/python
SETUP = $(PYTHON)
endif
ALMAR = $(PYTHON) -m almar
CELLS = input_pair
SOURCES = $(wildcard almar/*.py almar/*/*.py)

NETLISTS = $(CELLS:%=build/spice/%.spice)
LAYOUTS = $(CELLS:%=build/gds/%.gds)

JOBS ?= $(shell nproc)
TABLES = build/tables/tables.done
TABLE_SOURCES = almar/gmid/grid.py almar/gmid/sweep.py almar/gmid/build.py almar/gmid/lookup.py

.PHONY: all netlists layout tables ring-check accuracy bench-tables bench-lookup test signoff check extracted-currents clean

all: netlists layout tables

$(VENV)/bin/python:
	rm -rf $(VENV)
	python3 -m venv $(VENV) && $(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt \
		|| { rm -rf $(VENV); exit 1; }

netlists: $(NETLISTS)

layout: $(LAYOUTS)

build/spice/%.spice: $(SOURCES) | $(SETUP)
	$(ALMAR) netlist $* $@

build/gds/%.gds: $(SOURCES) | $(SETUP)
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

ring-check: $(LAYOUTS)
	$(ALMAR) ring-check $(LAYOUTS)

test: $(TABLES)
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	signoff run signoff/amplifier.toml

# schematic against Magic's extraction of the input pair: drain currents at the five corners
extracted-currents: netlists layout
	signoff extract signoff/amplifier.toml input_pair
	$(PYTHON) tests/compare_extracted.py build/spice/input_pair.spice build/extracted/input_pair.spice

check: test ring-check signoff

clean:
	rm -rf build
