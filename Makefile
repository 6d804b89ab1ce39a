PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
BLOCKS := beta_bias
# the device test cell is built and judged like a block, but is no view
CELLS := $(BLOCKS) devtest
SOURCES := $(shell find gleansize -name '*.py' -o -name '*.j2')

.PHONY: all build sizings netlists layouts signoff test views-commit clean

all: build signoff

build: sizings netlists layouts

$(STAMP): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build/sizing/%.json: specs/%.toml $(SOURCES) $(STAMP)
	$(PY) -m gleansize size $<

build/netlists/%.spice: build/sizing/%.json
	$(PY) -m gleansize netlist $*

build/gds/%.gds: build/sizing/%.json
	$(PY) -m gleansize layout $*

# listed as targets, so make keeps them instead of deleting them as intermediates
sizings: $(CELLS:%=build/sizing/%.json)

netlists: $(CELLS:%=build/netlists/%.spice)

layouts: $(CELLS:%=build/gds/%.gds)

# both configurations run whole even when the first fails
signoff: build
	status=0; \
	signoff run signoff/bias.toml || status=1; \
	signoff run signoff/opamp.toml || status=1; \
	exit $$status

test: $(STAMP)
	$(PY) -m pytest tests -q

views-commit: $(BLOCKS:%=build/netlists/%.spice)
	mkdir -p views
	cp $(BLOCKS:%=build/netlists/%.spice) views/

clean:
	rm -rf build
