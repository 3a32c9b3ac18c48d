# Apscan: scan C-element and latch/clock slices for IHP SG13G2.
#   make                 build every cell through the flow and the reports
#   make test            the test suite (what CI runs)
#   make cell CELL=name  one cell: gds cdl drc lvs pex sim abut
#   make corners         function tests of every cell at all five corners
#   make hold            hot-hold margins (1 ms at ss125/ss150) and Monte Carlo at ss150
#   make scanpath        four scan slices abutted, shifting, at all five corners
#   make views           views/cdl, views/lef, views/verilog (its Icarus testbench runs)
#   make gds             build/gds/apscan.gds: every signed-off cell in one GDS (views/orfs/apscan.mk)
#   make orfs            the mixed block through OpenROAD-flow-scripts with views/orfs/apscan.mk
#   make lib             Liberty at five corners from ngspice (views/lib, ~32 min on 8 cores)
#   make datasheets      docs/datasheets/<cell>.md and .png from views/lib and the build
#   make check-views     the committed CDL, LEF and Verilog against the ones this build makes
#   make check-lib       the committed Liberty re-made from this build and compared (~1 h on 8 cores)
#   make glitch          the clock mux glitch sweep (reports/clkmux_glitch.md, long)
#   make abut-all        every slice beside every kit cell and every slice, kit DRC (reports/abutment.md)
#   make block           the demonstrator block through ORFS, signed off, timed, simulated (docs/block.md)
#   make viastack        the platform's power-grid via stacks on every slice's rails: DRC, LVS
#   make slow            the long tests CI leaves out (pytest -m slow)
#   make unmet           the rows of spec/targets.yaml this build does not meet (docs/spec.md)
#   make release         tag and archive the views; refused while `make unmet` lists a row
SHELL := /bin/bash
.DEFAULT_GOAL := all
# the kit is ihp-sg13g2 whatever the shell exports (it may say sky130A); a kit named on
# the command line (make PDK=...) must be that one
ifeq ($(origin PDK),command line)
ifneq ($(PDK),ihp-sg13g2)
$(error unknown kit '$(PDK)': Apscan is drawn for ihp-sg13g2 only)
endif
endif
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

VENV := .venv
PY := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)
# the slice placement search (apscan/layout/place.py) walks sets of net names: one hash
# seed, so that a search gives the same rows on every machine
export PYTHONHASHSEED := 0
# caches and tool state inside the clone: nothing is read from or written to HOME (the tools
# apscan runs get HOME=build/cache/home from apscan/tools.py)
CACHE := $(CURDIR)/build/cache
export XDG_CACHE_HOME := $(CACHE)
export XDG_CONFIG_HOME := $(CACHE)/config
export XDG_DATA_HOME := $(CACHE)/share
export UV_CACHE_DIR := $(CACHE)/uv
export PIP_CACHE_DIR := $(CACHE)/pip
export MPLCONFIGDIR := $(CACHE)/matplotlib
# pip asks `rustc --version` for its user agent; rustup's proxy then writes its settings here
export RUSTUP_HOME := $(CACHE)/rustup
# Python 3.12 through $$PYENV_ROOT, `pyenv root` or PATH, never through ~/ (scripts/python312)
PY312 ?= $(shell scripts/python312 2>/dev/null)
UV_BOOT := build/tools/uv
UV ?= $(shell command -v uv 2>/dev/null || echo $(UV_BOOT)/bin/uv)

CELLS := $(shell [ -x $(PY) ] && $(PY) -m apscan cells 2>/dev/null)
# the cores we may use: nproc, capped by a cgroup CPU quota (scripts/cores)
CORES := $(shell scripts/cores)
JOBS ?= $(CORES)
B := build/cells
CORNERS_ALL := tt27 ss125 ss150 ffm40 ssm40
TOOLS := klayout ngspice xschem magic netgen openroad sta yosys iverilog vvp git
SRC := $(shell find apscan -name '*.py') $(wildcard xschem/*.sch xschem/*.sym)

.PHONY: all venv check-tools cells cell-steps cell cell-one corners hold scanpath test slow unmet release reports glitch \
  views gds orfs lib datasheets check-views check-lib clean
# the Liberty (make lib) is committed and regenerated on purpose only: it takes half an hour
all: venv check-tools
	$(MAKE) cells views gds datasheets reports

# --- environment -----------------------------------------------------------------
venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml Makefile
	@[ -n "$(PY312)" ] || { scripts/python312 >/dev/null; exit 1; }
	@[ -x "$(UV)" ] || { echo "uv not found: bootstrapping it into $(UV_BOOT)"; \
	  $(PY312) -m venv $(UV_BOOT) && $(UV_BOOT)/bin/pip install -q uv; }
	$(UV) venv --allow-existing -p $(PY312) $(VENV)
	$(UV) pip install -p $(PY) 'gdsfactory~=9.51.0' 'gplugins[sax]~=2.1.0' pdk-schema scikit-rf \
	  'klayout-pex==0.6.12' matplotlib pyyaml pytest pytest-xdist
	$(UV) pip install -p $(PY) --no-deps ihp-gdsfactory==2.0.1
	touch $@

check-tools:
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "error: tool '$$t' not found on PATH"; exit 1; }; done
	@[ -d "$(PDK_ROOT)/ihp-sg13g2" ] || { echo "error: kit not found: $(PDK_ROOT)/ihp-sg13g2 (set PDK_ROOT)"; exit 1; }
	@[ -x "$${PYTHON_EXE:-/opt/eda/bin/python}" ] || { echo "error: no Python for the kit scripts (set PYTHON_EXE)"; exit 1; }

# --- one cell through the flow -----------------------------------------------------
# every step writes build/cells/<cell>/<step>.ok only when it passes; make keeps them all
.SECONDARY:
$(B)/%/gds.ok: $(SRC) | venv
	$(PY) -m apscan gds $*
$(B)/%/cdl.ok: $(SRC) | venv
	$(PY) -m apscan cdl $*
$(B)/%/drc.ok: $(B)/%/gds.ok
	$(PY) -m apscan drc $*
$(B)/%/lvs.ok: $(B)/%/gds.ok $(B)/%/cdl.ok
	$(PY) -m apscan lvs $*
$(B)/%/pex.ok: $(B)/%/lvs.ok
	$(PY) -m apscan pex $*
$(B)/%/sim.ok: $(B)/%/pex.ok
	$(PY) -m apscan sim $*
NEIGHBOURS := apscan_tap apscan_fill_1 apscan_fill_2 apscan_fill_4 apscan_celem_1
SCAN_CELLS := apscan_scelem_after_1 apscan_scelem_before_1
$(B)/%/abut.ok: $(B)/%/drc.ok $(foreach n,$(NEIGHBOURS),$(B)/$(n)/gds.ok $(B)/$(n)/cdl.ok)
	$(PY) -m apscan abut $*

# a sub-make, so that a fresh clone reads the cell list after the venv exists
cell: venv check-tools
	@$(MAKE) --no-print-directory cell-one
cell-one:
	@[ -n "$(CELL)" ] || { echo "usage: make cell CELL=<name>; cells: $(CELLS)"; exit 2; }
	@echo " $(CELLS) " | grep -q " $(CELL) " || { echo "error: unknown cell '$(CELL)'; cells: $(CELLS)"; exit 2; }
	$(MAKE) $(foreach s,drc lvs pex sim abut,$(B)/$(CELL)/$(s).ok)

# every cell through every step, JOBS steps at a time (a sub-make, so that CELLS is read
# after the venv exists); each step prints its cell and verdict, cell-steps counts them
CELL_STEPS = $(foreach c,$(CELLS),$(foreach s,drc lvs pex sim abut,$(B)/$(c)/$(s).ok))
cells: venv
	@$(MAKE) --no-print-directory -j$(JOBS) cell-steps
cell-steps: $(CELL_STEPS)
	@[ -n "$(CELLS)" ] || { echo "error: no cells listed by $(PY) -m apscan cells"; exit 1; }
	@echo "cells: $(words $(CELL_STEPS)) steps of $(words $(CELLS)) cells passed"

corners: cells
	@for c in $(CELLS); do $(PY) -m apscan sim $$c $(CORNERS_ALL) || exit 1; done

hold: cells
	$(PY) -m apscan.flow.hold --corners ss125 ss150 --mc 100

scanpath: cells
	@for c in $(SCAN_CELLS); do $(PY) -m apscan.flow.scanpath $$c $(CORNERS_ALL) || exit 1; done

# --- views (committed under views/) -----------------------------------------------------
CHAR_CORNERS ?= $(CORNERS_ALL)
views: venv
	$(PY) -m apscan.flow.views

# the library's GDS for a user's flow (not committed): every cell through the whole flow first
gds: cells
	$(PY) -m apscan.flow.views --gds

# the mixed block (tests/cases/orfs_mixed) through the platform's whole ORFS flow with
# views/orfs/apscan.mk, then its rails and the kit's DRC: build/orfs/orfs.json (~3 min)
orfs: gds check-tools
	$(PY) -m apscan.flow.orfs --jobs $(JOBS)

lib: venv
	$(MAKE) --no-print-directory $(foreach c,$(CELLS),$(B)/$(c)/pex.ok)
	$(PY) -m apscan.flow.char -j $(JOBS) --corners $(CHAR_CORNERS)

datasheets: venv
	$(PY) -m apscan.flow.datasheet

# the committed views re-made from this build and compared: the CDL, LEF and Verilog (what CI's
# tests/test_views.py and test_models.py do), and the Liberty at every corner (about an hour on
# eight cores, not in CI, which checks the Liberty's stamps instead: build/check-lib)
check-views: venv
	$(MAKE) --no-print-directory $(foreach c,$(CELLS),$(B)/$(c)/gds.ok $(B)/$(c)/cdl.ok)
	$(PY) -m apscan.flow.views --check

check-lib: venv
	$(MAKE) --no-print-directory $(foreach c,$(CELLS),$(B)/$(c)/pex.ok)
	$(PY) -m apscan.flow.regen -j $(JOBS) --corners $(CHAR_CORNERS)

# --- reports ---------------------------------------------------------------------------
# cells.md, scan_celement.md (report), bench_proof.md (kitref), latch_clock.md (latchrep:
# our latch and clock cells beside the kit's on the same benches)
reports: venv
	$(PY) -m apscan.flow.report
	$(PY) -m apscan.flow.kitref
	$(PY) -m apscan.flow.latchrep --jobs $(JOBS)

# the clock mux glitch sweep, a long one (2 cells x 2 corners x 64 runs of 165 ns):
# reports/clkmux_glitch.md; GLITCH_N S positions per direction
GLITCH_N ?= 32
glitch: venv
	$(MAKE) --no-print-directory $(B)/apscan_clkmux2_1/pex.ok $(B)/apscan_clkmux2_2/pex.ok
	$(PY) -m apscan.flow.glitch --jobs $(JOBS) --n $(GLITCH_N)

# every slice between two-row stacks of every kit standard cell (both sides, both ways round,
# R0/MY under MX/R180) and beside every slice, and the kit arrays alone as a control, through
# the kit's run_drc.py --no_density in a few batched GDS, 2 at a time: reports/abutment.md
# (build/abut/); tests/test_abutment.py runs its CI subset
.PHONY: abut-all
abut-all: venv check-tools
	$(MAKE) --no-print-directory $(foreach c,$(CELLS),$(B)/$(c)/drc.ok)
	$(PY) -m apscan.flow.abut --all --jobs 2

# --- the demonstrator block (issue 12; docs/block.md) ----------------------------------------
# every cell among kit cells through the platform's ORFS flow (block/config.mk, the include of
# views/orfs/apscan.mk), the kit's DRC and LVS on the merged GDS, density measured, OpenSTA at
# tt27 and ss125 in both modes (block/spec.yaml), the scan shift and the clock muxes on the
# extracted block at BLOCK_CORNERS: build/block/, reports/block.md
BLOCK_CORNERS ?= tt27 ss125
.PHONY: block
block: gds check-tools
	$(PY) -m apscan.flow.block --corners $(BLOCK_CORNERS) --jobs $(JOBS) --report

# --- the platform's power-grid via stacks on the slices' rails (apscan/flow/viastack.py) -------
# pdngen's Via1..TopVia1 stack at every place a stripe can cross each slice, the kit's DRC
# and LVS per slice: build/viastack/viastack.json (VIASTACK_CELLS: some slices only)
VIASTACK_CELLS ?= $(CELLS)
.PHONY: viastack
viastack: venv check-tools $(foreach c,$(VIASTACK_CELLS),$(B)/$(c)/gds.ok $(B)/$(c)/cdl.ok)
	$(PY) -m apscan.flow.viastack $(VIASTACK_CELLS)

# --- tests ------------------------------------------------------------------------------
# one pytest worker per core (CI: 2); a cell's tests stay on one worker (tests/conftest.py);
# groups go out in the order they are collected, the longest modules first (conftest's
# LONG_FIRST; --no-loadscope-reorder: by default pytest-xdist hands out the groups with most
# tests first, which left the long one-test groups, the kit abutment batches, to the end of
# a CI run on one worker); each session's results go to build/results/<session>.json, read
# by `make unmet`
TEST_JOBS ?= $(CORES)
XDIST := -n $(TEST_JOBS) --dist loadgroup --no-loadscope-reorder
test: venv check-tools
	APSCAN_RESULTS=test $(PY) -m pytest -q -m "not slow" $(XDIST) --durations=15

# the long checks CI leaves out: far corners, 1 ms retention at ss150, hold at every
# condition, the clock mux glitch sweep (pytest -m slow)
slow: venv check-tools
	APSCAN_RESULTS=slow $(PY) -m pytest -q -m slow $(XDIST) --durations=15

# --- the specification: what is not met yet, and the release it holds back -----------------
unmet: venv
	@$(PY) -m apscan.spec unmet

release: venv
	$(PY) -m apscan.spec release

clean:
	rm -rf build
