# Judcel build: layout, schematic netlists and LEF for every cell, all under build/

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := judcel_tap_1 judcel_fill_1 judcel_inv_1
export PDK_ROOT ?= /opt/pdk

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/schematic/%.spice)
LEFS := $(CELLS:%=build/lef/%.lef)

.PHONY: all venv layout schematic lef views test signoff bench clean
.DELETE_ON_ERROR:

all: layout schematic lef

venv: $(VENV)/installed
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

layout: $(GDS)
build/gds/%.gds: $(VENV)/installed $(wildcard judcel/*.py judcel/cells/*.py)
	$(PY) -m judcel.layout $* --out build/gds

schematic: $(NETLISTS)
build/schematic/%.spice: schematics/%.sch schematics/%.sym $(VENV)/installed judcel/schematic.py
	$(PY) -m judcel.schematic $* --out-dir build/schematic

lef: $(LEFS)
build/lef/%.lef: build/gds/%.gds magic/lef.tcl judcel/abstract.py
	$(PY) -m judcel.abstract $* --gds build/gds --out build/lef

# Committed views are refreshed from the build on request only, so that signoff's
# rebuilt check compares two independent copies.
views: lef
	cp $(LEFS) lef/

test: $(VENV)/installed
	$(PY) -m pytest -q

signoff: all
	signoff run signoff/judcel.toml

clean:
	rm -rf build
