PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
ALMAR = $(PYTHON) -m almar
CELLS = input_pair
SOURCES = $(wildcard almar/*.py almar/*/*.py)

NETLISTS = $(CELLS:%=build/spice/%.spice)
LAYOUTS = $(CELLS:%=build/gds/%.gds)

JOBS ?= $(shell nproc)
TABLES = build/tables/tables.done
TABLE_SOURCES = almar/gmid/grid.py almar/gmid/sweep.py almar/gmid/build.py

.PHONY: all netlists layout tables ring-check accuracy bench-tables test signoff check clean

all: netlists layout tables

netlists: $(NETLISTS)

layout: $(LAYOUTS)

build/spice/%.spice: $(SOURCES)
	$(ALMAR) netlist $* $@

build/gds/%.gds: $(SOURCES)
	$(ALMAR) layout $* $@

tables: $(TABLES)

$(TABLES): $(TABLE_SOURCES)
	rm -f $@
	$(ALMAR) tables --jobs $(JOBS)
	touch $@

accuracy:
	$(PYTHON) -m pytest -q -s tests/test_lookup_accuracy.py

bench-tables:
	$(PYTHON) -m almar bench-tables --jobs $(JOBS) --root build/bench

ring-check: $(LAYOUTS)
	$(ALMAR) ring-check $(LAYOUTS)

test: $(TABLES)
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	signoff run signoff/amplifier.toml

check: test ring-check signoff

clean:
	rm -rf build
