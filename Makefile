# risa: build, tests and sign-off

PYTHON ?= python3
VENV := .venv
BIN := $(abspath $(VENV))/bin
export PATH := $(BIN):$(PATH)

LOGIC := build/risa_logic.spice
RAMP_RUN := build/signoff/risa.sim.ramp/spec/ramp/typical
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
MIDSCALE := build/layout/risa_midscale.gds
MIDSCALE_LVS := build/lvs/risa_midscale.spice
ARRAY := build/layout/risa_array.gds
ARRAY_LVS := build/lvs/risa_array.spice

.PHONY: all setup logic layout layout-plot test pytest signoff signoff-risa signoff-risa_midscale signoff-risa_array ramp crossings offset-ends overrange agreement-zeroed clean

all: logic layout

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

logic: $(LOGIC)

$(LOGIC): rtl/risa_logic.sv flow/synth_logic.py flow/flow.py flow/config.mk flow/risa_logic.sdc
	$(PYTHON) flow/synth_logic.py

pytest: setup
	$(BIN)/python -m pytest -q tests

# the slice kinds as leaf cells, the core drawn from them, and the flattened schematics
# that each is matched against
SLICES := risa_slice_p_low risa_slice_p risa_slice_n
SLICE_GDS := $(SLICES:%=build/layout/%.gds)
SLICE_LVS := $(SLICES:%=build/lvs/%.spice)
BLOCK_NETLISTS := risa_sampler risa_latch risa_mux risa_comparator_n risa_comparator_p risa_comparator_p_low

layout: $(SLICE_GDS) $(SLICE_LVS) $(MIDSCALE) $(MIDSCALE_LVS) $(ARRAY) $(ARRAY_LVS)

$(SLICE_LVS) $(MIDSCALE_LVS): build/lvs/%.spice: cells/*.spice layout/lvs_netlist.py
	$(PYTHON) layout/lvs_netlist.py $*

$(SLICE_GDS) &: layout/*.py $(SLICE_LVS)
	for cell in $(BLOCK_NETLISTS); do $(PYTHON) layout/lvs_netlist.py $$cell || exit 1; done
	$(LAYOUT_PYTHON) layout/risa_slice.py

$(MIDSCALE): layout/*.py $(SLICE_LVS) $(MIDSCALE_LVS) $(SLICE_GDS)
	$(LAYOUT_PYTHON) layout/risa_midscale.py

# slices 1 to 31 tiled with the whole ladder
$(ARRAY_LVS): cells/*.spice layout/lvs_netlist.py
	$(PYTHON) layout/lvs_netlist.py risa_array

$(ARRAY): layout/*.py $(SLICE_LVS) $(ARRAY_LVS) $(SLICE_GDS)
	$(LAYOUT_PYTHON) layout/risa_array.py

# the committed pictures of the drawn core and of the array's two ends
layout-plot: layout
	$(LAYOUT_PYTHON) layout/plot_layout.py $(MIDSCALE) doc/risa_midscale_layout.png
	$(LAYOUT_PYTHON) layout/plot_layout.py $(ARRAY) doc/risa_array_end.png -2 -1 160 71
	$(LAYOUT_PYTHON) layout/plot_layout.py $(ARRAY) doc/risa_array_vrefh_end.png 827 -1 887 17

# The model, agreement and shared-input benches share their twin block runs through
# build/block_runs (model/blocks.py); it starts empty, so every block run is simulated once.
# The converter's sign-off runs beside the core's and then the array's, so that a core left
# idle at the end of one run group is taken by the other. Each configuration's output is
# printed whole when it ends; all three run even if one fails, and the recipe then fails.
signoff: setup logic layout
	rm -rf build/block_runs
	$(MAKE) --no-print-directory -j2 -k -Otarget signoff-risa signoff-risa_midscale signoff-risa_array

# signoff and the tools it starts run without this make's flags and job slots
signoff-risa signoff-risa_midscale signoff-risa_array: signoff-%:
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES signoff run signoff/$*.toml

# the README's test command
test: pytest signoff

# the converter's ramp at typical, and its plot of code against input
ramp: setup logic
	signoff sim signoff/risa.toml ramp --corner typical
	$(BIN)/python doc/plot_ramp.py $(RAMP_RUN)/ramp_codes.csv doc/ramp_typical.png

# recorded runs outside CI, figures in doc/crossings.md and doc/offset.md
JOBS ?= 6
CROSSINGS := ss_cold_low,ff_hot_low,sf_hot_low,fs_hot_low,ss_passives_low,ff_passives_high

crossings: setup logic layout
	signoff sim records/risa_crossings.toml kick decode --corner $(CROSSINGS) \
		-j $(JOBS) --out build/records/crossings
	signoff sim records/risa_crossings.toml offset --corner $(CROSSINGS) \
		--samples 4 -j $(JOBS) --out build/records/crossings_offset

overrange: setup logic layout
	signoff sim records/risa_overrange.toml overrange --corner typical,slow_cold,fast_hot \
		-j $(JOBS) --out build/records/overrange

offset-ends: setup logic layout
	signoff sim records/risa_offset_ends.toml offset_ends --corner typical,slow_cold,fast_hot \
		--samples 30 -j $(JOBS) --out build/records/offset_ends

# The conversion-rate sweep, figures in doc/rate.md. A rate that misses a row makes signoff sim
# fail, so its status is printed and the table's script judges every run, a run without
# figures included. RATE_TREE names what ran in a copy of the tree that has no git history.
.PHONY: rate-sweep

RATE_CORNERS := slow_cold_1mhz,slow_cold_2mhz,slow_cold_3mhz,slow_cold_4mhz,slow_cold_5mhz,fast_hot_1mhz,fast_hot_2mhz,fast_hot_3mhz,fast_hot_4mhz,fast_hot_5mhz

rate-sweep: setup logic layout
	rm -rf build/records/rate
	signoff sim records/risa_rate.toml ramp kick --corner $(RATE_CORNERS) -j $(JOBS) \
		--out build/records/rate || echo "signoff sim ended with status $$?"
	$(BIN)/python -m measure.rate build/records/rate --config records/risa_rate.toml \
		--command "make rate-sweep JOBS=$(JOBS)" $(if $(RATE_TREE),--tree "$(RATE_TREE)") --into doc/rate.md

# The shared-input agreement row on a copy whose model has no comparator offsets, which must
# miss it (doc/model.md)
ZEROED := build/records/zeroed

agreement-zeroed: setup logic layout
	rm -rf $(ZEROED)
	mkdir -p $(ZEROED)/tree
	tar -c --exclude=./build/signoff --exclude=./build/records --exclude=./build/block_runs --exclude=./.venv \
		--exclude=./.git . | tar -x -C $(ZEROED)/tree
	cd $(ZEROED)/tree && patch -p1 < tests/cases/model_offsets_zeroed.patch
	cd $(ZEROED)/tree && signoff sim signoff/risa.toml agreement_shared --corner fast_hot --samples 3 \
		-j $(JOBS) --out ../runs

# layout checks of each device and block alone
DEVICE_CHECKS := tests/cases/devices/devices.toml
BLOCK_CHECKS := tests/cases/devices/blocks.toml

.PHONY: layout-devices layout-blocks

# every device size of risa_midscale alone, DRC and LVS
layout-devices:
	$(LAYOUT_PYTHON) layout/devices.py
	signoff run $(DEVICE_CHECKS) --only drc,lvs

# each drawn block alone against its flattened schematic (risa_comparator_p.py draws both PMOS comparators)
BLOCKS := risa_sampler risa_latch risa_mux risa_inverters risa_ladder risa_comparator_n \
	risa_comparator_p

layout-blocks:
	for cell in risa_sampler risa_latch risa_mux risa_comparator_n risa_comparator_p \
		risa_comparator_p_low risa_slice_p risa_midscale; do \
		$(PYTHON) layout/lvs_netlist.py $$cell || exit 1; done
	for block in $(BLOCKS); do $(LAYOUT_PYTHON) layout/$$block.py || exit 1; done
	signoff run $(BLOCK_CHECKS) --only drc,lvs

clean:
	rm -rf build
