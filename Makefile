# ------------------------------------------------------------------------------------------
# Makefile  build, test and simulate orange-lift
# ------------------------------------------------------------------------------------------
CONFIG  ?= signoff/orange-lift.toml
CORNER  ?= typical
SEEDS   ?= 30
PYTHON  ?= python3
IVERILOG ?= iverilog

CELLS := power_core boot cout divider
RTL   := rtl/cal_ctrl.sv benches/cosim/cal_ctrl_cosim.sv

.PHONY: all build test sim mc tables size crossings signoff clean

all: build

build: build/cal_ctrl.vvp build/stress_save.spice

build/cal_ctrl.vvp: $(RTL)
	@mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ -s cal_ctrl_cosim $(RTL)

build/stress_save.spice: spice/orange_lift.spice $(CELLS:%=spice/%.spice) orange_lift/nodes.py orange_lift/measure.py
	@mkdir -p build
	$(PYTHON) -m orange_lift.nodes > $@.tmp && mv $@.tmp $@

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
