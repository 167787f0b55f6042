# cicala: build, test and sign off the tia front end

# the configuration: designs/DESIGN.toml holds its sizing inputs and designs/DESIGN.sized.toml its record
DESIGN ?= tia150
RECORD ?= designs/$(DESIGN).sized.toml
INPUTS ?= designs/$(DESIGN).toml
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
export PYTHONPYCACHEPREFIX := $(CURDIR)/build/pycache
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
# the source tree wins over the editable install, so a copy of the project runs its own code
export PYTHONPATH := $(CURDIR)/src

.PHONY: setup size tradeoff views pex schematics model check-model benchmark greenhouse gmid tables spirals rules crossings cube fastmodel fastmodel-range wiring test pytest signoff clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --disable-pip-version-check -q -r requirements.txt
	$(PY) -m pip install --disable-pip-version-check -q --no-deps -e .
	touch $@

views: setup
	$(PY) -m cicala.netlist $(RECORD) build/cells --benches build/benches
	$(PY) -m cicala.layout.top $(RECORD) build/gds
	$(PY) -m cicala.spiral build/gds/tia.gds build/models/inductor2.spice

pex: views
	signoff extract signoff/tia.toml tia_core
	$(PY) -m cicala.pex build/gds/tia.gds build/extracted/tia_core.spice build/pex/tia.spice

# refresh the committed schematics after a change of the record
schematics: views
	cp build/cells/tia.spice build/cells/tia_core.spice cells/
	cp build/benches/op.sp benches/
	$(PY) -m cicala.layout.corners build/spirals build/cells/spirals
	mkdir -p cells/spirals models
	cp build/cells/spirals/*.spice cells/spirals/
	cp build/models/inductor2.spice models/

# L, R, Q and SRF of the drawn spiral against frequency
model: views
	$(PY) -m cicala.model_report build/gds/tia.gds build/model

# the spiral model's own tests, which the model faults must fail
check-model: setup
	$(PY) -m pytest -q -p no:cacheprovider tests/test_current_sheet.py tests/test_loss.py

benchmark: setup tables
	$(PY) scripts/benchmark_spiral.py
	$(PY) scripts/benchmark_greenhouse.py
	$(PY) scripts/benchmark_gmid.py
	$(PY) scripts/benchmark_fastmodel.py
	$(PY) scripts/benchmark_sizing.py

# Greenhouse sum of every sweep point against the current sheet
greenhouse: setup
	$(PY) -m cicala.greenhouse_sweep doc/greenhouse.md --build build/greenhouse --workers 2

# gm/ID tables of both devices at every corner and temperature into build/gmid, with the
# typical corner's CSV and PNG for the docs; one ngspice run a worker
GMID_WORKERS ?= $(shell nproc)
gmid: setup
	$(PY) -m cicala.gmid build/gmid --workers $(GMID_WORKERS) --summary doc/gmid_typical.csv --plot doc/gmid_typical.png

# the main job: the least-area sizing of DESIGN, its best five candidates drawn, extracted and
# simulated at every member of the corner set, the record and its report written
SIZE_WORKERS ?= 4
# tia150's candidates also measure the rooms for mismatch that every configuration's next sizing reads
ifeq ($(DESIGN),tia150)
SIZING_DOC ?= doc/sizing.md
SIZE_ROOMS ?= --rooms designs/tia150.rooms.toml
else
SIZING_DOC ?= doc/sizing_$(DESIGN).md
SIZE_ROOMS ?=
endif
size: setup tables
	$(PY) -m cicala.optimise $(INPUTS) --build build/size --workers $(SIZE_WORKERS) --doc $(SIZING_DOC) $(SIZE_ROOMS)

# the least area at each bandwidth target from 5 to 8 GHz for both photodiodes, each sizing as make size
# does it, into doc/tradeoff.md and its plot
TRADEOFF_WORKERS ?= 4
tradeoff: setup tables
	$(PY) -m cicala.tradeoff doc/tradeoff.md --plot doc/tradeoff.png --build build/tradeoff --workers $(TRADEOFF_WORKERS)

# only the tables that a sizing reads (the corner set's and the cube's process and temperature pairs), rebuilt
# when the sweep, the design's range, the corner set or the cube change; every configuration shares tia150's
# range, so its tables serve them all
TABLES_DESIGN ?= designs/tia150.toml
TABLES_WORKERS ?= 2
tables: setup build/tables/.stamp

build/tables/.stamp: src/cicala/gmid.py src/cicala/corners.py $(TABLES_DESIGN) designs/corners.toml \
		$(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models/cornerMOSlv.lib | $(VENV)/.installed
	$(PY) -m cicala.gmid build/tables --for $(TABLES_DESIGN) --workers $(TABLES_WORKERS)
	touch $@

# the generator's range: standalone corner cells through the kit's DRC and LVS; spec and
# pex stay out, so the run ends PARTIAL and is judged by its drc, lvs and rebuilt lines
spirals: views
	$(PY) -m cicala.layout.corners build/spirals build/cells/spirals
	signoff run signoff/spirals.toml --only drc,lvs,rebuilt

# the own layout rules (ground shield, LU.b, wide-line spacing) on tia and the range's corner
# spirals, one report a layout in build/rules; a broken limit or a rule that can't run fails
rules: views
	$(PY) -m cicala.layout.corners build/spirals build/cells/spirals
	$(PY) -m cicala.rules --record $(RECORD) --spirals build/spirals --build build/rules

# ac, noise and op once at every member of the corner set, on the extracted netlist
crossings: pex
	$(PY) -m cicala.crossings --build build/crossings --figures tests/cases/extracted_figures.csv --doc doc/crossings.md

# the fast model of the record at all 135 points of the cube of the corner ranges, at each spiral reading
cube: tables
	$(PY) -m cicala.cube $(RECORD) --doc doc/cube.md

# the fast model of the record beside the extracted runs that make crossings wrote
fastmodel: tables
	$(PY) -m cicala.fastmodel_report $(RECORD) tests/cases/extracted_figures.csv doc/fastmodel.md \
		--second tests/cases/second_design.sized.toml tests/cases/second_design_figures.csv \
		--range tests/cases/range_designs.toml tests/cases/range_figures.csv

# the fast model against extracted runs of 30 designs drawn from the sizing's range, at tt, ss_hot and ff_cold
RANGE_WORKERS ?= 3
fastmodel-range: tables
	$(PY) -m cicala.fastmodel_range draw designs/tia150.toml tests/cases/range_designs.toml --count 30 --seed 20261225
	$(PY) -m cicala.fastmodel_range run tests/cases/range_designs.toml tests/cases/range_figures.csv \
		--build build/fastmodel_range --workers $(RANGE_WORKERS)

# the fast model's wiring capacitance per unit of device width, refitted to a new extraction
wiring: pex
	$(PY) -m cicala.wiring build/extracted/tia_core.spice $(RECORD) designs/wiring.toml

# the fast model's tests read the sizing's tables, and the spiral corners' test the extracted netlist
pytest: setup tables pex
	$(PY) -m pytest -q

signoff: pex
	signoff run signoff/tia.toml

test: pytest views pex signoff

clean:
	rm -rf build
