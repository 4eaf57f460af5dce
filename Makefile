# risa: build, tests and sign-off

PYTHON ?= python3
VENV := .venv
BIN := $(abspath $(VENV))/bin
export PATH := $(BIN):$(PATH)

LOGIC := build/risa_logic.spice
RAMP_RUN := build/signoff/risa.sim.ramp/spec/ramp/typical

.PHONY: all setup logic test pytest signoff ramp clean

all: logic

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

logic: $(LOGIC)

$(LOGIC): rtl/risa_logic.sv scripts/synth_logic.py
	$(PYTHON) scripts/synth_logic.py

pytest: setup
	$(BIN)/python -m pytest -q tests

signoff: setup logic
	signoff run signoff/risa.toml

# the README's test command
test: pytest signoff

# the converter's ramp at typical, and its plot of code against input
ramp: setup logic
	signoff sim signoff/risa.toml ramp --corner typical
	$(BIN)/python scripts/plot_ramp.py $(RAMP_RUN)/ramp_codes.csv doc/ramp_typical.png

# layout
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
DEVICE_CHECKS := tests/cases/devices/devices.toml
BLOCK_CHECKS := tests/cases/devices/blocks.toml

.PHONY: layout-devices layout-sampler

# every device size of risa_midscale alone, DRC and LVS
layout-devices:
	$(LAYOUT_PYTHON) layout/devices.py
	signoff run $(DEVICE_CHECKS) --only drc,lvs

layout-sampler:
	$(PYTHON) scripts/lvs_netlist.py risa_sampler
	$(LAYOUT_PYTHON) layout/risa_sampler.py
	signoff run $(BLOCK_CHECKS) --only drc,lvs

clean:
	rm -rf build
