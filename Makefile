# Naplait: cells, views and sign-off of the library
SHELL := /bin/bash
BASE_PYTHON ?= $(or $(PYTHON_EXE),python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python
NAPLAIT := $(PYTHON) -m naplait.cli
CELLS := npl_xor2_1 npl_mux2_1 npl_dff_tg_1 npl_dff_c2mos_1 npl_dff_tspc_1
TIMED := tools/timed
TYPICAL := naplait_typ_1p20V_25C.lib

# Schematics that extraction matches and the Liberty that the Verilog quotes; empty takes the
# committed spice/ and lib/, which test and CI judge
SCHEMATICS :=
LIBERTY :=

.PHONY: library test built install views extracted characterised merged models block shrink-ci pytest signoff clean

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(BASE_PYTHON) -c "import klayout.db" || { echo "the base Python needs the klayout module (set PYTHON_EXE)"; exit 1; }
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

views: install
	$(NAPLAIT) generate $(CELLS)

# each stage takes what the one before it left under build/; library and test run them in order
extracted: install
	$(NAPLAIT) extract $(if $(SCHEMATICS),--schematics $(SCHEMATICS)) $(CELLS)

characterised: install
	$(NAPLAIT) characterise $(CELLS)

merged: install
	$(NAPLAIT) merge $(CELLS)

models: install
	$(NAPLAIT) verilog $(if $(LIBERTY),--liberty $(LIBERTY)) $(CELLS)

# generation, extraction and characterisation, each stage timed
built:
	@rm -f build/stages.txt
	$(TIMED) install $(MAKE) --no-print-directory install
	$(TIMED) generate $(MAKE) --no-print-directory views
	$(TIMED) extract $(MAKE) --no-print-directory extracted SCHEMATICS=$(SCHEMATICS)
	$(TIMED) characterise $(MAKE) --no-print-directory characterised

# The main job. Each layout is matched against the schematic just written from its circuit, the cells
# left out of CELLS keep their committed Liberty, and nothing is copied over the committed views until
# every stage has passed.
library: SCHEMATICS = build/spice
library: built
	$(TIMED) merge $(MAKE) --no-print-directory merged
	$(TIMED) verilog $(MAKE) --no-print-directory models LIBERTY=build/lib/$(TYPICAL)
	$(NAPLAIT) publish $(CELLS)

# The routed block, from scratch on every run, with the flow's output in build/block/flow.log.
# Yosys's abc hangs when TERM is unset and the temporary folder's path is long, so the flow gets a
# short relative one. Idle OpenMP threads sleep instead of spinning, because spinning threads stalled
# global placement for over a minute while other jobs shared the cores.
BLOCK := build/block
block:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME must name the flow folder of the flow scripts"; exit 1; }
	$(BASE_PYTHON) flow/netlist.py --check
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)/tmp
	TMPDIR=$(BLOCK)/tmp OMP_WAIT_POLICY=PASSIVE \
	NAPLAIT_RUN="make block, NUM_CORES=$$(nproc), $$(git describe --always --dirty 2>/dev/null), $$(date)" \
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=$(BLOCK) \
		NUM_CORES=$$(nproc) > $(BLOCK)/flow.log 2>&1 || { tail -40 $(BLOCK)/flow.log; exit 1; }
	awk '/^Log .*Elapsed/ { table = "" } { table = table $$0 "\n" } END { printf "%s", table }' $(BLOCK)/flow.log

# The sizing loop's own CI run: a fixed handful of evaluations of one cell, from its committed sizing,
# its result kept under build/ (tests/test_shrink_run.py reads it)
SHRINK_CI := build/shrink-ci
SHRINK_CI_CELL := npl_mux2_1
SHRINK_CI_EVALUATIONS := 4
shrink-ci: install
	rm -rf $(SHRINK_CI)
	$(NAPLAIT) shrink $(SHRINK_CI_CELL) --evaluations $(SHRINK_CI_EVALUATIONS) --fresh \
		--scratch $(SHRINK_CI) --sizing-dir $(SHRINK_CI)/sizing

pytest: install
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run signoff/naplait.toml

# everything that CI runs; the block, pytest and sign-off all run, and any failing fails the target
test: built
	$(TIMED) verilog $(MAKE) --no-print-directory models
	@status=0; \
	$(TIMED) block $(MAKE) --no-print-directory block || status=1; \
	$(TIMED) shrink $(MAKE) --no-print-directory shrink-ci || status=1; \
	$(TIMED) pytest $(MAKE) --no-print-directory pytest || status=1; \
	$(TIMED) signoff $(MAKE) --no-print-directory signoff || status=1; \
	cat build/stages.txt; \
	exit $$status

clean:
	rm -rf build/gds build/lef build/spice build/extracted build/lib build/verilog build/sim build/signoff build/block \
		build/shrink build/shrink-ci
