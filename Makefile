PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
BLOCKS := beta_bias rr_opamp
# the device test cell is built and judged like a block, but is no view
CELLS := $(BLOCKS) devtest
DRAWN := beta_bias devtest rr_opamp
# each stage depends on its own sources, so a change reruns only the stages that it touches
COMMON := $(addprefix gleansize/,__init__.py __main__.py cli.py spec.py grid.py circuit.py)
SIZING := $(COMMON) gleansize/sizing/__init__.py
NETLIST := $(COMMON) gleansize/netlist.py $(filter-out %/characterise.spice.j2,$(wildcard gleansize/templates/*.j2))
LAYOUT := $(COMMON) $(filter-out %/check.py,$(wildcard gleansize/layout/*.py)) gleansize/floorplans/__init__.py
CHARACTERISE := gleansize/characterise.py gleansize/templates/characterise.spice.j2 signoff/opamp.limits.toml

.PHONY: all build tables reports sizings netlists nodesets layouts check-layout signoff test bench views-commit clean

all: build signoff

build: tables reports sizings netlists nodesets layouts

$(STAMP): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build/sizing/%.json: specs/%.toml gleansize/sizing/%.py $(SIZING) $(STAMP)
	$(PY) -m gleansize size $<

build/netlists/%.spice: build/sizing/%.json $(NETLIST)
	$(PY) -m gleansize netlist $*

# the first node voltages that the amplifier's benches include, from the DC point of its sizing
build/nodesets/%.spice: build/sizing/%.json gleansize/nodeset.py $(COMMON)
	$(PY) -m gleansize nodeset $*

build/gds/%.gds: build/sizing/%.json gleansize/floorplans/%.py $(LAYOUT)
	$(PY) -m gleansize layout $*

# one stamp for the 14 tables, which one pool of runs writes together
build/tables/complete: $(CHARACTERISE) $(STAMP)
	$(PY) -m gleansize characterise

build/reports/device_tables.md: build/tables/complete gleansize/report.py gleansize/lookup.py gleansize/stacks.py
	$(PY) -m gleansize tables-report --out $@

tables: build/tables/complete

reports: build/reports/device_tables.md

# both blocks are sized from the tables; rr_opamp also from the running point of its beta_bias, and its netlist
# holds beta_bias
PREDICTION := $(addprefix gleansize/,lookup.py characterise.py array_model.py dc_solver.py device_arrays.py \
	sizing/beta_bias_model.py layout/devices.py layout/rules.py)
build/sizing/beta_bias.json: build/tables/complete $(PREDICTION)
build/sizing/rr_opamp.json: build/tables/complete build/sizing/beta_bias.json $(PREDICTION) \
		$(addprefix gleansize/,stacks.py equations.py operating_point.py small_signal.py sizing/beta_bias.py \
		sizing/rr_opamp_model.py sizing/rr_opamp_design.py)
build/netlists/rr_opamp.spice: build/sizing/beta_bias.json
# the amplifier's arrays take their order from the layout's arrangement, and its layout holds beta_bias's
build/sizing/rr_opamp.json: gleansize/layout/place.py
build/sizing/rr_opamp.json: gleansize/wiring.py
build/gds/rr_opamp.gds: build/gds/beta_bias.gds

# devtest holds a beta_bias instance, which its netlist and its layout draw from beta_bias's own description and
# floorplan
build/sizing/devtest.json: build/sizing/beta_bias.json
build/netlists/devtest.spice: build/sizing/beta_bias.json
build/gds/devtest.gds: build/gds/beta_bias.gds
# devtest's arrays take their order from the layout's arrangement
build/sizing/devtest.json: gleansize/layout/place.py

# listed as targets, so make keeps them instead of deleting them as intermediates
sizings: $(CELLS:%=build/sizing/%.json)

netlists: $(CELLS:%=build/netlists/%.spice)

nodesets: build/nodesets/rr_opamp.spice

layouts: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/reports/layout_check_%.txt)

# guard rings and centroids of every matched group, from the circuit description and the GDS
build/reports/layout_check_%.txt: build/gds/%.gds build/sizing/%.json gleansize/layout/check.py
	$(PY) -m gleansize layout-check $* --out $@

# the same check on the GDS as it stands, for a fault's rerun; CHECKED names the cells
CHECKED ?= $(DRAWN)
check-layout: $(STAMP)
	status=0; \
	for cell in $(CHECKED); do $(PY) -m gleansize layout-check $$cell || status=1; done; \
	exit $$status

# both configurations run whole even when the first fails
signoff: build
	status=0; \
	signoff run signoff/bias.toml || status=1; \
	signoff run signoff/opamp.toml || status=1; \
	exit $$status

test: $(STAMP)
	$(PY) -m pytest tests -q

# a benchmark on one core, not a test: the prediction against the ngspice ac bench on the schematic
BENCH_CORE ?= 0
bench: build
	taskset -c $(BENCH_CORE) $(PY) -m gleansize bench --out doc/reports/prediction_speed.md

views-commit: $(BLOCKS:%=build/netlists/%.spice)
	mkdir -p views
	cp $(BLOCKS:%=build/netlists/%.spice) views/

clean:
	rm -rf build
