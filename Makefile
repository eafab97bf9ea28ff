# ----------------------------------------------------------------------------
# Makefile : venv, tables, CSA views and sign-off
# ----------------------------------------------------------------------------

SHELL := /bin/bash

VENV    := .venv
PY      := $(VENV)/bin/python
UMBIS   := $(VENV)/bin/umbis
SIZING  := blocks/csa/sizing.json
CSA_DIR := build/csa
SOURCES := pyproject.toml $(shell find umbis -name '*.py' 2>/dev/null)
WORKERS ?= $(shell nproc)

# The pyenv shims need HOME, so an absolute interpreter is taken from the
# pyenv versions folder, or from PATH with the shims left out.
ifeq ($(origin PYTHON311), undefined)
PYTHON311 := $(shell for candidate in $$(ls -d /root/.pyenv/versions/3.11*/bin/python3.11 2>/dev/null | sort -rV) \
                                     $$(type -ap python3.11 2>/dev/null | grep -v '/shims/'); do \
                         if "$$candidate" -c 'import sys, venv, ensurepip; sys.exit(sys.version_info[:2] != (3, 11))' 2>/dev/null; then \
                             echo "$$candidate"; break; \
                         fi; \
                     done)
endif

.PHONY: venv lut size predict predictions area schematic symbol conditions layout hand csa check clean

# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

# Every goal that runs ngspice, Magic or the sign-off on the kit stops here,
# before the venv is built, when PDK_ROOT holds no sky130A. Without the check
# make csa ran for many minutes before it failed.
KIT_GOALS := lut size predict predictions layout area hand csa check datasheet model-compare \
             $(CSA_DIR)/csa.tcl $(CSA_DIR)/csa.mag $(CSA_DIR)/csa.gds $(CSA_DIR)/csa.lef \
             $(CSA_DIR)/hand_analysis.rst

ifneq ($(filter $(KIT_GOALS),$(MAKECMDGOALS)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must name the folder that holds sky130A, such as /opt/pdk)
endif
ifeq ($(wildcard $(PDK_ROOT)/sky130A/.),)
$(error PDK_ROOT is $(PDK_ROOT), which holds no sky130A)
endif
endif

# ----------------------------------------------------------------------------
# Project venv
# ----------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt pyproject.toml
	@if [ -z "$(PYTHON311)" ]; then \
	    echo "make venv: no Python 3.11 with venv and ensurepip found in /root/.pyenv/versions/3.11*/bin or on PATH (pyenv shims skipped); set PYTHON311=/path/to/python3.11" >&2; \
	    exit 1; \
	fi
	rm -rf $(VENV)
	$(PYTHON311) -m venv $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	$(PY) -m pip install --quiet --no-deps --no-build-isolation -e .
	touch $@

# ----------------------------------------------------------------------------
# gm/ID tables
# ----------------------------------------------------------------------------

# The full tables take a few core-minutes and stay out of CI, which sweeps
# its own slice inside the tests.
lut: venv
	$(UMBIS) lut --workers $(WORKERS)

# ----------------------------------------------------------------------------
# CSA views
# ----------------------------------------------------------------------------

schematic: $(CSA_DIR)/csa.spice

$(CSA_DIR)/csa.spice: $(SIZING) $(SOURCES) $(VENV)/.installed
	$(UMBIS) schematic --sizing $(SIZING) --out $@

symbol: $(CSA_DIR)/csa.sym

$(CSA_DIR)/csa.sym: $(SOURCES) $(VENV)/.installed
	$(UMBIS) symbol --out $@

# The bench conditions include that signoff/csa.toml hands every bench. Its
# committed copy, benches/csa/conditions.spice, is held to this one.
conditions: $(CSA_DIR)/conditions.spice

$(CSA_DIR)/conditions.spice: blocks/csa/spec.toml signoff/csa.limits.toml $(SOURCES) $(VENV)/.installed
	$(UMBIS) conditions --spec blocks/csa/spec.toml --out $@

layout: $(CSA_DIR)/csa.gds

$(CSA_DIR)/csa.tcl $(CSA_DIR)/csa.mag $(CSA_DIR)/csa.gds $(CSA_DIR)/csa.lef &: $(SIZING) $(SOURCES) $(VENV)/.installed
	$(UMBIS) layout --sizing $(SIZING) --out-dir $(CSA_DIR)
	@for view in tcl mag gds lef; do \
	    test -s $(CSA_DIR)/csa.$$view || { echo "make layout: $(CSA_DIR)/csa.$$view was not written" >&2; exit 1; }; \
	done

# The tool's outline held to the GDS bounding box
area: venv layout
	$(UMBIS) area

# The core in the thesis's hand form. signoff/csa.toml holds the committed
# doc/hand_analysis.rst to this one.
hand: $(CSA_DIR)/hand_analysis.rst

$(CSA_DIR)/hand_analysis.rst: $(CSA_DIR)/csa.spice $(SIZING) blocks/csa/spec.toml benches/csa/openloop.sp \
                              benches/csa/noise.sp $(SOURCES) $(VENV)/.installed
	$(UMBIS) hand --netlist $(CSA_DIR)/csa.spice --sizing $(SIZING) --corner tt --out $@

# ----------------------------------------------------------------------------
# Sizing search
# ----------------------------------------------------------------------------

# The area-first search from blocks/csa/spec.toml on the full tables. It
# writes blocks/csa/sizing.json and blocks/csa/sizing_report.md, both
# generated; the block is drawn and signed off from that sizing.

size: venv
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	    for device in sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__nfet_03v3_nvt; do \
	        test -s build/lut/$${device}_$${corner}.npz || { $(MAKE) lut && break 2; }; \
	    done; \
	done
	$(UMBIS) size --spec blocks/csa/spec.toml --out $(SIZING) --report blocks/csa/sizing_report.md

# ----------------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------------

# The model's figures at every corner beside ngspice runs of the schematic.
predict: venv schematic
	$(UMBIS) predict --check --workers $(WORKERS)

# The same beside the last sign-off's extracted figures, as a document. csa
# and check hold the committed doc/csa_predictions.md to it after the sign-off.
PREDICTIONS  = $(PY) -m umbis.blocks.csa.prediction_report --values $(SIGNOFF_VALUES) --workers $(WORKERS) \
               --out $(CSA_DIR)/csa_predictions.md

predictions: venv schematic
	$(PREDICTIONS)

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

# The committed datasheet of the last sign-off run (make csa), with the
# datasheet's own benches rerun on its extracted netlist. The run is named
# HEAD when HEAD holds every tracked input that its report.json records;
# otherwise SIGNOFF_RUN must name the commit it was made on.
SIGNOFF_VALUES ?= build/signoff/csa/spec/values.csv
SIGNOFF_RUN    ?=
RUN_OPTION     := $(if $(SIGNOFF_RUN),--run $(SIGNOFF_RUN))

.PHONY: datasheet
datasheet: venv layout
	$(UMBIS) datasheet --values $(SIGNOFF_VALUES) $(RUN_OPTION) --measure --workers $(WORKERS) \
	    --out doc/csa_datasheet.rst --figures doc/figures

# ----------------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------------

# The model is written from the tt figures of the same sign-off run as the
# datasheet. model-compare runs the committed model beside that run's
# extracted netlist.
.PHONY: veriloga model-compare

veriloga: venv
	$(UMBIS) veriloga --values $(SIGNOFF_VALUES) $(RUN_OPTION) --out blocks/csa/csa.va
	@mkdir -p $(CSA_DIR)
	openvaf blocks/csa/csa.va -o $(CSA_DIR)/csa.osdi

$(CSA_DIR)/csa.osdi: blocks/csa/csa.va
	@mkdir -p $(CSA_DIR)
	openvaf $< -o $@

model-compare: venv $(CSA_DIR)/csa.osdi
	$(PY) benches/csa/model_compare.py --osdi $(CSA_DIR)/csa.osdi --netlist build/signoff/csa/netlists/csa.spice --workers $(WORKERS)

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

# The prediction document, the shielding check, the reset runs with the
# resistor's drift and the model comparison read the sign-off's results, so
# they run after it.
csa: venv schematic symbol conditions layout hand
	$(UMBIS) area
	signoff run signoff/csa.toml
	$(PREDICTIONS) --committed doc/csa_predictions.md
	$(UMBIS) shielding
	$(UMBIS) reset-temperature --sweep --workers $(WORKERS)
	$(MAKE) --no-print-directory model-compare

# pytest exits with 5 when it collected nothing, which must fail like any error.
check: venv schematic symbol conditions layout hand
	@$(PY) -m pytest tests/; status=$$?; \
	if [ $$status -eq 5 ]; then echo "make check: pytest collected no tests" >&2; fi; \
	exit $$status
	$(UMBIS) area
	signoff run signoff/csa.toml
	$(PREDICTIONS) --committed doc/csa_predictions.md
	$(UMBIS) shielding
	$(UMBIS) reset-temperature --sweep --workers $(WORKERS)
	$(MAKE) --no-print-directory model-compare

clean:
	rm -rf build
