# cicala: build, test and sign off the tia front end

DESIGN ?= designs/tia150.sized.toml
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
export PYTHONPYCACHEPREFIX := $(CURDIR)/build/pycache
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: setup views schematics test pytest signoff clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --disable-pip-version-check -q -r requirements.txt
	$(PY) -m pip install --disable-pip-version-check -q --no-deps -e .
	touch $@

views: setup
	$(PY) -m cicala.netlist $(DESIGN) build/cells
	$(PY) -m cicala.layout.top $(DESIGN) build/gds

# refresh the committed schematics after a change of the record
schematics: views
	cp build/cells/tia.spice build/cells/tia_core.spice cells/

pytest: setup
	$(PY) -m pytest -q

signoff: views
	signoff run signoff/tia.toml

test: pytest views signoff

clean:
	rm -rf build
