# ------------------------------------------------------------------------------------------
# Makefile  build, test and simulate orange-lift
# ------------------------------------------------------------------------------------------
CONFIG  ?= signoff/orange-lift.toml
CORNER  ?= typical
SEEDS   ?= 30
PYTHON  ?= python3
IVERILOG ?= iverilog
# the Python that holds the klayout module, for the kit's PCells
SIGNOFF_FLAGS ?=
PYTHON_EXE ?= $(firstword $(wildcard /opt/eda/bin/python3) python3)
export PYTHON_EXE

CELLS := power_core boot cout divider
RTL   := rtl/cal_ctrl.sv benches/cosim/cal_ctrl_cosim.sv

.PHONY: all build test sim mc tables size crossings signoff layout clean

all: build

build: build/cal_ctrl.vvp build/stress_save.spice build/gds/power_core.gds build/spice/power_core.spice

build/cal_ctrl.vvp: $(RTL)
	@mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ -s cal_ctrl_cosim $(RTL)

build/stress_save.spice: spice/orange_lift.spice $(CELLS:%=spice/%.spice) orange_lift/nodes.py orange_lift/measure.py
	@mkdir -p build
	$(PYTHON) -m orange_lift.nodes > $@.tmp && mv $@.tmp $@

# The drawn power core: the kit's PCells through KLayout ($(PYTHON_EXE)), placed and wired by gdstk
build/gds/power_core.gds: layout/power_core.py spice/power_core.spice
	@mkdir -p build/gds
	$(PYTHON) layout/power_core.py

# The schematic that LVS compares: spice/power_core.spice less its estimated wire loads (the kit's
# cparasitic), which the extracted capacitances replace; the whole-converter benches keep them.
build/spice/power_core.spice: spice/power_core.spice
	@mkdir -p build/spice
	grep -v -i -E '^X\S+\s+\S+\s+\S+\s+cparasitic\b' $< > $@.tmp && mv $@.tmp $@

# SIGNOFF_FLAGS=-j2 keeps a shared machine's cores for others
layout: build/gds/power_core.gds build/spice/power_core.spice
	signoff run $(SIGNOFF_FLAGS) signoff/power_core.toml

test:
	$(PYTHON) -m pytest -q tests

sim: build
	signoff sim $(CONFIG) startup --corner $(CORNER)

mc: build
	signoff sim $(CONFIG) offset --corner typical --samples $(SEEDS)

tables:
	$(PYTHON) -m orange_lift.tables

size: tables
	$(PYTHON) -m orange_lift.size

crossings:
	$(PYTHON) -m orange_lift.crossings

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
