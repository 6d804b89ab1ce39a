PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
BLOCKS := beta_bias
SOURCES := $(shell find gleansize -name '*.py' -o -name '*.j2')

.PHONY: all build netlists layouts signoff test views-commit clean

all: build signoff

build: netlists layouts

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

netlists: $(BLOCKS:%=build/netlists/%.spice)

layouts: $(BLOCKS:%=build/gds/%.gds)

# both configurations run whole even when the first fails
signoff: build
	status=0; \
	signoff run signoff/bias.toml || status=1; \
	signoff run signoff/opamp.toml || status=1; \
	exit $$status

# pytest exits 5 when it collects nothing
test: $(STAMP)
	$(PY) -m pytest tests -q; status=$$?; [ $$status -eq 0 ] || [ $$status -eq 5 ]

views-commit: netlists
	mkdir -p views
	cp $(BLOCKS:%=build/netlists/%.spice) views/

clean:
	rm -rf build
