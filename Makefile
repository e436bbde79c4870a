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

.PHONY: all build test sim por-ramp mc tables size crossings signoff layout flow logic model model-sweeps clean

all: build

build: build/cal_ctrl.vvp build/stress_save.spice build/gds/power_core.gds build/spice/power_core.spice \
       build/merged/power_core.spice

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

# The drawn core as the converter's benches simulate it: Magic's netlist (signoff extract, one
# device a finger, one cap_cmim a unit) with parallel fingers and units merged
build/merged/power_core.spice: build/gds/power_core.gds build/spice/power_core.spice orange_lift/merge.py
	signoff extract signoff/power_core.toml power_core
	$(PYTHON) -m orange_lift.merge build/extracted/power_core.spice $@

# SIGNOFF_FLAGS=-j2 keeps a shared machine's cores for others
layout: build/gds/power_core.gds build/spice/power_core.spice
	signoff run $(SIGNOFF_FLAGS) signoff/power_core.toml

# cal_ctrl through ORFS into build/flow/; the routed block's picture for the datasheet
flow:
	$(PYTHON) flow/run.py build/flow --png doc/plots/cal_ctrl_layout.png

test:
	$(PYTHON) -m pytest -q tests

sim: build
	signoff sim $(CONFIG) startup --corner $(CORNER)

# EN tied to VIN on a 20 us supply ramp, at slow (outside CI; doc/datasheet.md, section 6)
por-ramp: build
	signoff sim $(CONFIG) por_ramp --corner slow

mc: build
	signoff sim $(CONFIG) offset --corner typical --samples $(SEEDS)

# cal_ctrl's self-checking bench around the error amplifier's model, in Icarus
logic:
	$(PYTHON) benches/logic/run.py build/logic

tables:
	$(PYTHON) -m orange_lift.tables

size: tables
	$(PYTHON) -m orange_lift.size

crossings:
	$(PYTHON) -m orange_lift.crossings

signoff: build
	signoff run $(CONFIG)

# The real-number model with its default parameters; the model bench compiles its own copy with
# the parameters that its block benches give at the corner
MODEL := model/error_amp.sv model/orange_lift.sv model/orange_lift_tb.sv

build/model.vvp: $(MODEL)
	@mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ -s orange_lift_tb $(MODEL)

model: build/model.vvp

# The model over VIN, load and tone frequency, and the calibration's residuals, at typical with
# the parameters of a fresh model bench run (doc/model_sweeps.md). That run exits 1 while a row
# it prints is unmet (rejection, loop_pm): the sweeps need only its parameters, and refuse a
# log without all of them, with an error line or older than the model's sources.
MODEL_RUN := build/signoff/orange-lift.sim.model/spec/model/typical_iload_0.0005_vdd_1.2

model-sweeps:
	rm -f $(MODEL_RUN)/command.log
	signoff sim signoff/orange-lift.toml model --corner typical || \
		echo "note: signoff sim exited non-zero (an unmet row or a failed run)"
	$(PYTHON) -m orange_lift.sweeps
	@mkdir -p doc/plots
	cp build/sweeps/model_regulation.png build/sweeps/model_rejection.png doc/plots/

clean:
	rm -rf build
