PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
ALMAR = $(PYTHON) -m almar
CELLS = input_pair
SOURCES = $(wildcard almar/*.py almar/*/*.py)

NETLISTS = $(CELLS:%=build/spice/%.spice)
LAYOUTS = $(CELLS:%=build/gds/%.gds)

.PHONY: all netlists layout ring-check test signoff check clean

all: netlists layout

netlists: $(NETLISTS)

layout: $(LAYOUTS)

build/spice/%.spice: $(SOURCES)
	$(ALMAR) netlist $* $@

build/gds/%.gds: $(SOURCES)
	$(ALMAR) layout $* $@

ring-check: $(LAYOUTS)
	$(ALMAR) ring-check $(LAYOUTS)

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	signoff run signoff/amplifier.toml

check: test ring-check signoff

clean:
	rm -rf build
