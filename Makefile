PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
BLOCKS := beta_bias
# the device test cell is built and judged like a block, but is no view
CELLS := $(BLOCKS) devtest
# each stage depends on its own sources, so a change reruns only the stages that it touches
COMMON := $(wildcard gleansize/*.py)
SIZING := $(COMMON) gleansize/sizing/__init__.py
NETLIST := $(COMMON) $(wildcard gleansize/templates/*.j2)
LAYOUT := $(COMMON) $(wildcard gleansize/layout/*.py)

.PHONY: all build sizings netlists layouts signoff test views-commit clean

all: build signoff

build: sizings netlists layouts

$(STAMP): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build/sizing/%.json: specs/%.toml gleansize/sizing/%.py $(SIZING) $(STAMP)
	$(PY) -m gleansize size $<

build/netlists/%.spice: build/sizing/%.json $(NETLIST)
	$(PY) -m gleansize netlist $*

build/gds/%.gds: build/sizing/%.json $(LAYOUT)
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
