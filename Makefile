# aru column ifcounter

VENV := .venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
COSIM := build/cosim/ifc_ctrl_cosim.so
CORNER ?= typ
# Jobs of the recorded runs: the machine's cores, at most six
RECORD_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)

.PHONY: all setup cosim lint test pytest signoff channel bench logic layout top-wiring wiring-check latchup-check layout-plot records startup-long powerup-long ical-samples crossings bitline-step flow flow-plot datasheet-plots clean

all: setup cosim

# Python environment
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

setup: $(VENV)/ready

# Controller for d_cosim
$(COSIM): rtl/ifc_ctrl.sv sim/cosim/ifc_ctrl_cosim.v
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -Wall $(CURDIR)/sim/cosim/ifc_ctrl_cosim.v $(CURDIR)/rtl/ifc_ctrl.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(COSIM)

cosim: $(COSIM)

lint:
	verilator --lint-only -Wall rtl/ifc_ctrl.sv

pytest: setup cosim
	$(PYTHON) -m pytest -v tests

# Every configuration, then the open items
# Each configuration as a target of its own, so that make -j runs them side by side
RUNS := $(CONFIGS:signoff/%.toml=run-%)

signoff: $(RUNS)
	@echo "== signoff/pending"; cat signoff/pending

run-%: setup cosim layout
	@echo "== signoff run signoff/$*.toml"
	signoff run signoff/$*.toml

test: lint pytest wiring-check latchup-check signoff

# Main job: channel at half of full scale
channel: setup cosim layout
	signoff sim signoff/ifcounter.toml channel --corner $(CORNER)
	$(PYTHON) -m ifcounter.plot channel build/signoff/ifcounter.sim.channel/spec/channel/$(CORNER)/channel.dat doc/plots/channel_$(CORNER).png

# One bench at one corner, e.g. make bench BENCH=deadtime CORNER=slow
bench: setup cosim layout
	signoff sim signoff/ifcounter.toml $(BENCH) --corner $(CORNER)

# Controller bench in Verilator and reset test in Icarus
logic: setup
	signoff sim signoff/ifcounter.toml logic

# Drawn blocks, written into build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

build/layout/ifc_ical.gds: layout/ifc_ical.tcl layout/draw.tcl layout/finish.tcl layout/fix_resistors.py
	mkdir -p build
	$(MAGIC) layout/ifc_ical.tcl > build/layout_ifc_ical.log 2>&1 || { cat build/layout_ifc_ical.log; exit 1; }
	grep "^ifc_ical:" build/layout_ifc_ical.log
	$(PYTHON_EXE) layout/fix_resistors.py $@

build/layout/ifc_core.gds: layout/ifc_core.tcl layout/draw.tcl layout/finish.tcl
	mkdir -p build
	$(MAGIC) layout/ifc_core.tcl > build/layout_ifc_core.log 2>&1 || { cat build/layout_ifc_core.log; exit 1; }
	grep "^ifc_core:" build/layout_ifc_core.log

build/layout/ifc_input.gds: layout/ifc_input.tcl layout/draw.tcl layout/finish.tcl
	mkdir -p build
	$(MAGIC) layout/ifc_input.tcl > build/layout_ifc_input.log 2>&1 || { cat build/layout_ifc_input.log; exit 1; }
	grep "^ifc_input:" build/layout_ifc_input.log

build/layout/ifc_bias.gds: layout/ifc_bias.tcl layout/draw.tcl layout/finish.tcl
	mkdir -p build
	$(MAGIC) layout/ifc_bias.tcl > build/layout_ifc_bias.log 2>&1 || { cat build/layout_ifc_bias.log; exit 1; }
	grep "^ifc_bias:" build/layout_ifc_bias.log

# Channel top, placing the drawn blocks
BLOCKS := build/layout/ifc_ical.gds build/layout/ifc_core.gds build/layout/ifc_input.gds build/layout/ifc_bias.gds

build/layout/ifc_channel.gds: layout/ifc_channel.tcl layout/draw.tcl layout/finish.tcl layout/fix_resistors.py $(BLOCKS)
	$(MAGIC) layout/ifc_channel.tcl > build/layout_ifc_channel.log 2>&1 || { cat build/layout_ifc_channel.log; exit 1; }
	grep "^ifc_channel:" build/layout_ifc_channel.log
	$(PYTHON_EXE) layout/fix_resistors.py $@

# Netlist of the channel for LVS, without the wire capacitances that the models configuration simulates
build/cells/ifc_channel.spice: cells/ifc_channel.spice
	mkdir -p build/cells
	sed '/^Cw_/d' $< > $@

layout: $(BLOCKS) build/layout/ifc_channel.gds build/cells/ifc_channel.spice

# Wire capacitance of the drawn top, written into the channel's netlist, and its check against the layout
top-wiring: setup layout
	$(PYTHON) layout/top_wiring.py build/layout build/top_wiring cells/ifc_channel.spice

wiring-check: setup layout
	$(PYTHON) layout/top_wiring.py --check build/layout build/top_wiring_check cells/ifc_channel.spice

# Latch-up rule LU.b on every part of each drawn block's N+ diffusion,
# which the kit's DRC deck judges only region by region
latchup-check: layout
	$(PYTHON_EXE) layout/latchup_check.py $(BLOCKS) build/layout/ifc_channel.gds

# Pictures of the drawn blocks
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/ifc_ical.gds doc/plots/ifc_ical_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/ifc_core.gds doc/plots/ifc_core_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/ifc_input.gds doc/plots/ifc_input_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/ifc_bias.gds doc/plots/ifc_bias_layout.png 560 720
	$(PYTHON_EXE) layout/plot_layout.py build/layout/ifc_channel.gds doc/plots/ifc_channel_layout.png 1000 760

# Recorded runs outside CI, see doc/recorded_runs.md
records: startup-long powerup-long ical-samples crossings bitline-step

startup-long: setup cosim layout
	signoff sim sim/records.toml startup_long --corner slow,fast -j 2 --out build/records/startup_long

powerup-long: setup layout
	signoff sim sim/records.toml powerup_long powerup_long_wait --corner typ,slow,fast -j $(RECORD_JOBS) --out build/records/powerup_long

ical-samples: setup layout
	signoff sim signoff/ifcounter.toml ical --corner typ --samples 300 -j 4 --out build/records/ical_typ
	signoff sim signoff/ifcounter.toml ical --corner slow,fast --samples 30 -j 4 --out build/records/ical_corners

crossings: setup layout
	signoff sim sim/records.toml channel deadtime loop ical_loop leak powerup --corner fast_low,slow_bcs,fast_wcs -j 4 --out build/records/crossings

bitline-step: setup layout
	signoff sim sim/records.toml bitline_step --corner typ,slow,fast -j 3 --out build/records/bitline_step

# Controller through the stock OpenROAD flow, written into build/flow
flow:
	flow/run.sh build/flow

# Datasheet curves from the last signoff run and the bitline step record
datasheet-plots: setup
	$(PYTHON) -m ifcounter.datasheet build/signoff/ifcounter/spec build/records/bitline_step doc/plots

# Picture of the routed controller
flow-plot: flow
	$(PYTHON_EXE) layout/plot_layout.py build/flow/results/ihp-sg13g2/ifc_ctrl/base/6_final.gds doc/plots/ifc_ctrl_layout.png 600 600

clean:
	rm -rf build $(VENV)
