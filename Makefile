# alblna build and test

VENV := build/venv
PYTHON := $(VENV)/bin/python
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CONFIGS := signoff/core.toml signoff/alblna.toml
RTL := build/rtl/test_ctrl.so
GDS := build/layout/core.gds
CORNERS := tt slow_hot slow_cold fast_cold
VALUES ?= build/signoff/alblna/spec/values.csv
MODEL_SWEEP ?= build/signoff/alblna/spec/model/tt/p1db_sweep.csv
CARDS_RUN ?= build/signoff/alblna
VIEWS_RUN ?=
PLOTS_RUN ?=
SEARCH_ROUNDS ?= 8
CROSSINGS = $(shell python3 -c 'import tomllib; print(*(corner["name"] for corner in tomllib.load(open("benches/crossings.toml", "rb"))["corner"]))')
SEARCH_CORNERS ?= $(CORNERS) $(CROSSINGS)
SEARCH_JOBS ?= 4
SEARCH_FLAGS ?=
TESTMODE_JOBS ?= 4
CROSSINGS_JOBS ?= 4
comma := ,
space := $(subst ,, )

.PHONY: all setup layout layout-picture model cards linearity test pytest signoff main ctrl flow bias-sweep calibrate calibrate-board testmode-assemblies testmode-tolerance crossings views plots search clean

all: $(RTL) $(GDS) build/model/alblna.osdi

# Build the Python environment
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Compile the controller for d_cosim with Verilator
# vlnggen names its library after a .v source, so the RTL is copied under that
# name and read as SystemVerilog. --x-initial-edge lets a reset held low from
# time zero act as a falling edge.
$(RTL): rtl/test_ctrl.sv
	@mkdir -p $(dir $@)
	rm -rf build/rtl/test_ctrl_obj_dir
	cp $< build/rtl/test_ctrl.v
	cd build/rtl && ngspice -- vlnggen -sv --x-initial-edge test_ctrl.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@

# Draw the core
layout: $(GDS)

$(GDS): $(wildcard layout/*.py)
	@mkdir -p $(dir $@)
	$(KLAYOUT_PYTHON) layout/core.py $@ build/layout/straps.txt

# Compile the behavioural model with OpenVAF
model: build/model/alblna.osdi

build/model/alblna.osdi: model/alblna.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Copy the model cards of every corner from a run of the model bench
# CARDS_RUN is the run's output folder, that of signoff run by default or the
# --out of a signoff sim. The tt card also sets the defaults of model/alblna.va.
cards: setup
	$(PYTHON) -m model.cards $(CARDS_RUN) $(CORNERS)

# Sweep P1dB and IIP3 of the fitted model across the band at every corner
linearity: all setup
	$(PYTHON) scripts/linearity.py

# Draw the committed picture of the core
layout-picture: $(GDS)
	$(KLAYOUT_PYTHON) scripts/layout_picture.py $(GDS) doc/core_layout.png

# Run the measurement tests and the whole sign-off
test: all pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: all setup
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    start=$$(date +%s); \
	    signoff run $$config || exit 1; \
	    echo "== $$config took $$(( $$(date +%s) - start )) s"; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# Run the whole-circuit benches at the typical corner
main: all setup
	@for bench in sp noise function power; do \
	    signoff sim signoff/alblna.toml $$bench --corner tt || exit 1; \
	done

# Run the controller's Icarus bench and reset test
ctrl:
	python3 scripts/ctrl_bench.py

# Sweep the bias block over temperature at every corner
bias-sweep: setup
	signoff sim benches/crossings.toml bias_sweep --corner $(subst $(space),$(comma),$(CORNERS)) --at temp=-40,0,27,65,105 -j 2

# Fix the on-wafer test-mode calibration constant at tt
calibrate: all setup
	$(PYTHON) scripts/calibrate.py --assembly wafer

# Fix the board-level test-mode calibration constant at tt
calibrate-board: all setup
	$(PYTHON) scripts/calibrate.py --assembly bumps

# Run the testmode bench on-wafer and on the board at every corner
testmode-assemblies: all setup
	signoff sim signoff/alblna.toml testmode --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 --at assembly=wafer,bumps -j $(TESTMODE_JOBS) --out build/signoff/alblna.testmode_assemblies

# Compare the testmode estimate at reltol 1e-4 and 1e-5
testmode-tolerance: all setup
	$(PYTHON) scripts/tolerance.py

# Run each block's shortest bench and the testmode bench at the crossing corners
crossings: all setup
	signoff sim benches/crossings.toml sp noise bias_sweep detector_check mux_check bias_step ctrl_cosim testmode --samples 0 --corner $(subst $(space),$(comma),$(CROSSINGS) slow_cold) -j $(CROSSINGS_JOBS) --out build/signoff/crossings

# Write the Touchstone and noise figure views of every assembly at every corner, and their table
# VIEWS_RUN names a whole signoff run's output folder to read the common assembly from.
views: all setup
	$(PYTHON) scripts/views.py $(if $(VIEWS_RUN),--run $(VIEWS_RUN))

# Draw the datasheet plots from the views and a whole sign-off run
# PLOTS_RUN names that run in every footnote, such as its commit.
plots: setup
	$(PYTHON) scripts/datasheet_plots.py --values $(VALUES) --model $(MODEL_SWEEP) --run "$(PLOTS_RUN)"

# Search the off-core parts on the extracted core at the four corners and the five crossings
search: all setup
	$(PYTHON) scripts/search.py --rounds $(SEARCH_ROUNDS) --config benches/crossings.toml --corners $(subst $(space),$(comma),$(SEARCH_CORNERS)) --jobs $(SEARCH_JOBS) $(SEARCH_FLAGS)

# Place and route the controller with the stock OpenROAD flow
flow:
	python3 scripts/flow_bench.py build/flow

clean:
	rm -rf build
