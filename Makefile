# Judcel build: every view of every cell, rebuilt from source under build/

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := judcel_tap_1 judcel_fill_1 judcel_conb_1 judcel_inv_1 judcel_buf_4 judcel_dcvsl_and4_1 judcel_edcvsl2_and4_1 judcel_th22_1
CORNERS := tt_025C_1v80 ss_100C_1v60
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/schematic/%.spice)
SITE_LEF := build/lef/judcel_12t.lef
LEFS := $(CELLS:%=build/lef/%.lef) $(SITE_LEF)
LIBS := $(CORNERS:%=build/lib/judcel__%.lib)
CHARACTERIZE := $(wildcard judcel/characterize/*.py judcel/characterize/templates/*)

.PHONY: all venv layout schematic lef extract lib verilog block sta picture views sizing benches test signoff bench clean
.DELETE_ON_ERROR:

all: layout schematic lef extract lib verilog block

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
$(SITE_LEF): $(VENV)/installed judcel/site.py judcel/tech.py
	$(PY) -m judcel.site --out build/lef
build/lef/%.lef: build/gds/%.gds magic/lef.tcl judcel/abstract.py
	$(PY) -m judcel.abstract $* --gds build/gds --out build/lef

# The netlists that the characteriser and signoff both simulate
extract: build/extracted/cells.stamp
build/extracted/cells.stamp: $(GDS) $(NETLISTS) signoff/judcel.toml
	signoff extract signoff/judcel.toml $(CELLS)
	touch $@

# One ngspice session per corner, both corners at once
lib: $(LIBS)
$(LIBS) &: build/extracted/cells.stamp $(CHARACTERIZE)
	$(PY) -m judcel.characterize --corner tt & tt=$$!; \
	$(PY) -m judcel.characterize --corner ss & ss=$$!; \
	wait $$tt && wait $$ss

verilog: build/verilog/cells.stamp
build/verilog/cells.stamp: build/lib/judcel__tt_025C_1v80.lib judcel/characterize/verilog.py
	$(PY) -m judcel.characterize.verilog $< build/verilog
	touch $@

# The block, routed only after every cell that it uses has been rebuilt in this run
PLATFORM_FILES := $(wildcard platform/judcel/*)
block: build/block/eq4.gds
build/block/eq4.gds: block/eq4.v block/eq4.sdc block/pnr.tcl judcel/pnr.py judcel/block.py $(PLATFORM_FILES) $(GDS) $(LEFS) build/lib/judcel__tt_025C_1v80.lib
	$(PY) -m judcel.block block/eq4.v
	$(PY) -m judcel.pnr --netlist block/eq4.v --sdc block/eq4.sdc --out build/block

# The routed netlist with its extracted parasitics, at every corner
sta: build/block/eq4.gds $(LIBS)
	@for liberty in $(LIBS); do \
	    echo "== eq4 at $$liberty"; \
	    LIBERTY=$$liberty NETLIST=build/block/eq4_routed.v SPEF=build/block/eq4.spef SDC=block/eq4.sdc \
	        sta -no_splash -exit block/sta.tcl || exit 1; \
	done

picture: build/block/eq4.gds
	$(PY) block/picture.py build/block/eq4.gds doc/eq4.png

# Committed views are refreshed from the build on request only, so that signoff's
# rebuilt check compares two independent copies.
views: lef lib verilog
	cp $(LEFS) lef/
	cp $(LIBS) lib/
	cp build/verilog/*.v verilog/

# Design steps for a circuit change, outside the build; their outputs are committed. The EDCVSL
# paper's own Type II form is sized for the study, though it is no library cell.
PAPER := build/schematic/judcel_edcvsl2_and4_paper.spice
$(PAPER): schematics/judcel_edcvsl2_and4_paper.sch $(VENV)/installed judcel/schematic.py
	$(PY) -m judcel.schematic judcel_edcvsl2_and4_paper --out-dir build/schematic

sizing: build/schematic/judcel_dcvsl_and4_1.spice build/schematic/judcel_edcvsl2_and4_1.spice $(PAPER) build/schematic/judcel_th22_1.spice build/extracted/cells.stamp
	$(PY) -m judcel.sizing
	$(PY) -m judcel.sizing judcel_edcvsl2_and4_1
	$(PY) -m judcel.sizing judcel_edcvsl2_and4_paper
	$(PY) -m judcel.sizing_threshold

benches: $(VENV)/installed
	$(PY) -m judcel.benches

test: $(VENV)/installed
	$(PY) -m pytest -q

signoff: all
	signoff run signoff/judcel.toml

bench: build/extracted/cells.stamp
	@for corner in tt ss; do \
	    $(PY) -m judcel.characterize --corner $$corner --work build/bench --out build/bench/lib | tail -n 1; \
	done
	@echo "on $$(nproc) cores, one session at a time"

clean:
	rm -rf build
