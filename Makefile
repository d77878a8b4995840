# kudu-pulse.  `make cells` builds every cell and view into build/ (setting up
# .venv from PyPI first); `make test` runs the test suite (it builds what it needs).
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

# The venv uses the interpreter KLayout embeds (3.13 here), so the PCell library
# and its solvers load inside `klayout` as well as from Python.
PYTHON ?= /usr/bin/python3
VENV := .venv
BIN := $(VENV)/bin
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all cells test block klayout clean

all: cells

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

cells: $(VENV)/.installed
	$(BIN)/kudu-pulse build

test: $(VENV)/.installed
	@start=$$(date +%s); \
	rc=0; $(BIN)/python -m pytest -v -rs --durations=0 -p no:cacheprovider tests || rc=$$?; \
	echo "make test: $$(( $$(date +%s) - start )) s"; exit $$rc

# the test block (flow/): ORFS synthesis to GDS with every laid-out row cell, then
# OpenSTA, the kit's DRC and LVS on the merged GDS and a gate-level simulation;
# everything under build/block (report.json)
block: $(VENV)/.installed
	$(BIN)/kudu-pulse block

# the KLayout GUI with the kudu_pulse PCell library loaded
klayout: $(VENV)/.installed
	klayout -e -rm kudu_pulse/pcells/register.py

clean:
	rm -rf build
