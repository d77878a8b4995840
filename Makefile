# kudu-pulse.  `make cells` builds every cell and view into build/ (setting up
# .venv from PyPI first); `make test` runs the test suite (it builds what it needs).
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

# The venv uses the interpreter KLayout embeds (3.13 here), so the PCell library
# and its solvers load inside `klayout` as well as from Python.
PYTHON ?= /usr/bin/python3
VENV := .venv
BIN := $(VENV)/bin
# klayout-pex, the second extractor, in a venv of its own (its dependencies are not ours)
PEX_VENV := .venv-pex
KLAYOUT_PEX := klayout-pex==0.6.12
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
# sets and dicts iterate in one order on every run
export PYTHONHASHSEED := 0
# every host computes alike: glibc's libm picks exp, log, pow, sin... at load time by
# the CPU, a fused multiply-add version where FMA (with AVX2) or FMA4 is found and an
# SSE2 one elsewhere; they differ in the last bit, which moves ngspice's time steps
# (the kit latch's D -> Q in docs/extraction.md by 0.07 ps, a small internal power in
# docs/calibration.md by 1.5 %) and so the published figures from host to host. With
# both features masked every x86-64 host takes the SSE2 code (as fast here).
export GLIBC_TUNABLES := glibc.cpu.hwcaps=-FMA,-FMA4
VERSION ?= $(shell sed -n 's/^version = "\(.*\)"/\1/p' pyproject.toml)

.PHONY: all cells test time release block extraction klayout clean check-liberty bench-check calibration bench-char

all: cells

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

$(PEX_VENV)/.installed: Makefile
	$(PYTHON) -m venv $(PEX_VENV)
	$(PEX_VENV)/bin/pip install --quiet --disable-pip-version-check '$(KLAYOUT_PEX)'
	touch $@

cells: $(VENV)/.installed $(PEX_VENV)/.installed
	$(BIN)/kudu-pulse build

test: $(VENV)/.installed $(PEX_VENV)/.installed
	@start=$$(date +%s); \
	rc=0; $(BIN)/python -m pytest -v -rs --durations=0 -p no:cacheprovider tests || rc=$$?; \
	echo "make test: $$(( $$(date +%s) - start )) s"; exit $$rc

# the README's test command on a clean clone of HEAD, as CI runs it, pinned to 2
# cores; the time `make test` reports goes into docs/test-time.md (target test_time)
time:
	@clone=$$(mktemp -d)/kudu-pulse; log=$(CURDIR)/build/time/ci.log; mkdir -p build/time; \
	git clone -q $(CURDIR) $$clone; \
	echo "make time: CI=true taskset -c 0,1 bash .ci/run in $$clone (log: $$log)"; \
	rc=0; (cd $$clone && CI=true HOME=$$(mktemp -d) taskset -c 0,1 bash .ci/run) > $$log 2>&1 || rc=$$?; \
	tail -n 3 $$log; \
	$(PYTHON) -m kudu_pulse.targets record-time $$log --commit $$(git rev-parse --short HEAD) --cores 2; \
	exit $$rc

# check-liberty on both committed Liberty files, with the datasheets, the README's cell table and
# (typical) the Verilog models (exit 1 naming each entry that disagrees)
LIB_tt := kudu_pulse/cells/liberty/kudu_pulse_typ_1p20V_25C.lib
LIB_ss := kudu_pulse/cells/liberty/kudu_pulse_slow_1p08V_125C.lib
# the Verilog models carry the typical file's delays
MODELS_tt := --models kudu_pulse/cells/verilog
check-liberty: $(VENV)/.installed
	@rc=0; $(foreach c,tt ss,$(BIN)/kudu-pulse check-liberty $(LIB_$(c)) --corner $(c) \
	  --datasheets docs/datasheets --readme README.md $(MODELS_$(c)) || rc=1;) exit $$rc

# the same from an empty run folder, pinned to 2 cores: its time into docs/check-time.md (target check_time)
bench-check: $(VENV)/.installed
	@rm -rf build/bench-check; mkdir -p build/bench-check; start=$$(date +%s); rc=0; \
	$(foreach c,tt ss,taskset -c 0,1 $(BIN)/kudu-pulse check-liberty $(LIB_$(c)) --corner $(c) \
	  --datasheets docs/datasheets --readme README.md $(MODELS_$(c)) -o build/bench-check/runs \
	  > build/bench-check/$(c).txt || rc=1; \
	  tail -n 1 build/bench-check/$(c).txt;) \
	outcome=$$( [ $$rc = 0 ] && echo "every entry agrees" || echo "disagreements: build/bench-check"); \
	$(PYTHON) -m kudu_pulse.targets record-check $$(( $$(date +%s) - start )) "$$outcome" \
	  --commit $$(git rev-parse --short HEAD) --cores 2; exit $$rc

# `kudu-pulse char` on the built cells from an empty folder, pinned to 2 cores: its CPU
# seconds by kind of job into docs/char-time.md (target char_cpu)
bench-char: $(VENV)/.installed
	@rm -rf build/bench-char; mkdir -p build/bench-char; \
	taskset -c 0,1 $(BIN)/python -m kudu_pulse.char.benchtime build/bench-char \
	  --commit $$(git rev-parse --short HEAD) --cores 2

# check-liberty on the kit's own latch, flip-flop and inverter: docs/calibration.md and the
# README's calibration figures
calibration: $(VENV)/.installed
	$(BIN)/python -c "from pathlib import Path; from kudu_pulse.check.calibration import write; \
	  print(write(Path('docs/calibration.md'), Path('build/calibration')))"

# tag v$(VERSION) with release notes; refused while UNMET.md holds a row in any table
release:
	$(PYTHON) -m kudu_pulse.targets release $(VERSION)

# the test block (flow/): ORFS synthesis to GDS with every laid-out row cell, then
# OpenSTA, the kit's DRC and LVS on the merged GDS and a gate-level simulation;
# everything under build/block (report.json), and the README's block figures from it
block: $(VENV)/.installed
	$(BIN)/kudu-pulse block --publish

# Magic beside klayout-pex on every cell that `make cells` characterized: docs/extraction.md
# and the README's extraction figures
extraction: $(VENV)/.installed $(PEX_VENV)/.installed
	$(BIN)/kudu-pulse extraction --publish

# the KLayout GUI with the kudu_pulse PCell library loaded
klayout: $(VENV)/.installed
	klayout -e -rm kudu_pulse/pcells/register.py

clean:
	rm -rf build
