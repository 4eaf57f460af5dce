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

clean:
	rm -rf build
