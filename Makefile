# ----------------------------------------------------------------------------------------
# Makefile  Library build, committed views, extraction and checks
# ----------------------------------------------------------------------------------------
SIGNOFF ?= signoff
BUILD := build
HOST_PYTHON ?= python3

# Cell names from the package (uvring.cells.NAMES), central cells first, so that a broken
# central cell stops the run early. The block's flow reads them from UVRING_CELLS, and
# CELLS=NAME on the command line builds, extracts or characterises one cell.
export UVRING_CELLS := $(shell $(HOST_PYTHON) -c 'from uvring.cells import NAMES; print(*NAMES)')
ifeq ($(strip $(UVRING_CELLS)),)
$(error no cell names from uvring/cells/__init__.py (uvring.cells.NAMES))
endif
CELLS := $(UVRING_CELLS)
ifneq ($(filter-out $(UVRING_CELLS),$(CELLS)),)
$(error unknown cell $(firstword $(filter-out $(UVRING_CELLS),$(CELLS))); cells: $(UVRING_CELLS))
endif
CORNERS := tt ss
JOBS ?= $(shell nproc)

# committed views
VIEWS := cdl lef verilog
comma := ,

.PHONY: all venv venv-stage cells ring gatesim block block-flow block-views bench-fine extracted charz lib check test signoff views clean

all: cells

# ----------------------------------------------------------------------------------------
# Python
# ----------------------------------------------------------------------------------------
# A venv with pyproject.toml's pins, made once and kept outside the tree, because signoff
# copies the tree for each fault. Every recipe, and signoff's fault builds, run its python3.
VENV ?= $(or $(UVRING_VENV),$(or $(HOME),/tmp)/.cache/uvring-venv)
VENV_DONE := $(VENV)/.uvring-pins
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
PINS = import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
  print(" ".join(p["dependencies"] + p["optional-dependencies"]["test"]))

venv: $(VENV_DONE)

$(VENV_DONE): pyproject.toml
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -c 'import sys; assert sys.version_info[:2] == (3, 11), "Python 3.11 is needed, not " + sys.version'
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check $$($(PYTHON) -c '$(PINS)')
	$(PYTHON) -c 'import sys, klayout, pytest; print("venv", sys.prefix, "python", sys.version.split()[0], "klayout", klayout.__version__, "pytest", pytest.__version__)'
	touch $@

# ----------------------------------------------------------------------------------------
# Views and the block
# ----------------------------------------------------------------------------------------
# every cell's views under build/
cells: $(CELLS:%=$(BUILD)/gds/%.gds)

# The Verilog model's specify block is read from the committed typical Liberty.
$(BUILD)/gds/%.gds: uvring/cells/%.py uvring/*.py lib/uvring_tt.lib | $(VENV_DONE)
	$(PYTHON) -m uvring views $* --build $(BUILD)

# the rings of uv_ringtop as structural Verilog, with each ring's census (STAGES=N for N
# stages a ring)
RING_NETLIST := $(BUILD)/ring/uv_ringtop.v
ring: | $(VENV_DONE)
	$(PYTHON) -m uvring.ring --out $(RING_NETLIST) $(if $(STAGES),--stages $(STAGES))

# The block's flow reads this netlist, so it is written again when the writer, the kit-gate
# forms or the typical Liberty that sizes the acknowledge inverters is newer.
$(RING_NETLIST): uvring/ring/*.py uvring/*.py lib/uvring_tt.lib | $(VENV_DONE)
	$(PYTHON) -m uvring.ring --out $@

# the rings at gate level with SDF delays from the typical Liberty
gatesim: | $(VENV_DONE)
	$(PYTHON) -m uvring.ring.gatesim --out $(BUILD)/gatesim --corner tt

.PHONY: sweep study

# the same bench for N = 3, 4, 6 and 7, each ring's limiting cycle, outside CI
sweep: | $(VENV_DONE)
	$(PYTHON) -m uvring.study.sweep --out $(BUILD)/sweep --corner tt --run "commit $(COMMIT), make sweep"

# stage NAME, COMMAND: run COMMAND and print its wall time, keeping its exit status.
define stage
	@s=$$(date +%s); echo "== stage $(1)"; $(2); rc=$$?; \
	echo "== stage $(1): $$(( $$(date +%s) - s )) s wall (exit $$rc)"; exit $$rc
endef

# worst_stage of the extracted rings at tt, outside CI, after make block: the ring bench's
# deck, its stimulus kept and its figures replaced by every ring net, on the extracted block
study: | $(VENV_DONE)
	test -f $(BUILD)/block/6_final.v || { echo "make study: no routed block; run make block" >&2; exit 1; }
	$(SIGNOFF) extract signoff/uvring.toml uv_ringtop
	$(PYTHON) -m uvring.ring.bench $(BUILD)/block/6_final.v --out $(BUILD)/ring/bench.sp
	$(PYTHON) -m uvring.study.extracted --bench $(BUILD)/ring/bench.sp \
	  --netlist $(BUILD)/extracted/uv_ringtop.spice --corner tt --out $(BUILD)/study

# placed and routed uv_ringtop under build/block: ORFS afresh, then the tools' time, the
# census and the loop cuts of the routed netlist, and the block's report and picture
FLOW_HOME ?= /opt/orfs/flow
BLOCK := $(CURDIR)/$(BUILD)/block
BLOCK_RESULTS := $(BLOCK)/work/results/ihp-sg13g2/uv_ringtop/base
BLOCK_LOGS := $(BLOCK)/work/logs/ihp-sg13g2/uv_ringtop/base
COMMIT = $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)

block: ring cells
	$(call stage,block,$(MAKE) --no-print-directory block-flow)

block-flow: $(RING_NETLIST) cells | $(VENV_DONE)
	rm -rf $(BLOCK)
	$(MAKE) -C $(FLOW_HOME) NUM_CORES=$(JOBS) DESIGN_CONFIG=$(CURDIR)/flow/ring/config.mk \
	  WORK_HOME=$(BLOCK)/work finish
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v $(BLOCK)/
	$(PYTHON) -m uvring.ring.tooltime $(BLOCK)/work/logs
	$(PYTHON) -m uvring.ring --out $(RING_NETLIST) --compare $(BLOCK)/6_final.v
	$(PYTHON) -m uvring.ring.loops $(BLOCK)/6_final.v --lib lib/uvring_tt.lib --corner tt \
	  --lib lib/uvring_ss.lib --corner ss
	$(PYTHON) -m uvring.ring.block --route-json $(BLOCK_LOGS)/5_2_route.json \
	  --finish-json $(BLOCK_LOGS)/6_report.json --run "commit $(COMMIT), make block"
	$(MAKE) --no-print-directory block-views

# the block as a signoff cell: its schematic and ring bench from 6_final.v, its abstract LEF
block-views: | $(VENV_DONE)
	$(PYTHON) -m uvring.ring.schematic $(BLOCK)/6_final.v --out $(BLOCK)/uv_ringtop.cdl
	$(PYTHON) -m uvring.ring.bench $(BLOCK)/6_final.v --out $(BLOCK)/bench.sp
	BLOCK_ODB=$(BLOCK)/6_final.odb BLOCK_LEF=$(BLOCK)/uv_ringtop.lef \
	  openroad -no_init -no_splash -exit flow/ring/abstract_lef.tcl

# the ring bench at tt with a 5 ps maximum step, beside the 50 ps figures (outside CI)
bench-fine: | $(VENV_DONE)
	$(PYTHON) -m uvring.ring.bench $(BLOCK)/6_final.v --step-ps 5 --limit-ns 60 \
	  --out $(BLOCK)/bench_5ps.sp
	$(SIGNOFF) sim signoff/ring_fine.toml ring_fine --corner tt

# netlists that `signoff extract` writes, which the characteriser reads
extracted: cells
	$(SIGNOFF) extract signoff/uvring.toml $(CELLS)

# every arc, capacitance, constraint and held state of every cell at every corner, one pool
charz: extracted | $(VENV_DONE)
	$(PYTHON) -m uvring charz $(CELLS) --corner $(subst $(eval) ,$(comma),$(CORNERS)) --jobs $(JOBS)

# statetable Liberty of each corner from build/charz/CELL_CORNER.json; characterises nothing
lib: | $(VENV_DONE)
	mkdir -p $(BUILD)/lib
	for k in $(CORNERS); do \
	  $(PYTHON) -m uvring.liberty --corner $$k --out $(BUILD)/lib/uvring_$$k.lib || exit 1; done

test: | $(VENV_DONE)
	$(call stage,pytest,$(PYTHON) -m pytest -q tests)

# pytest, the build, the rings and their gate-level bench, the characterisation, the block,
# signoff/pending, then `signoff run` whole
check: venv-stage test
	$(call stage,cells,$(MAKE) --no-print-directory cells)
	$(call stage,datasheets,$(MAKE) --no-print-directory datasheet-pages)
	$(call stage,ring,$(MAKE) --no-print-directory ring)
	$(call stage,gatesim,$(MAKE) --no-print-directory gatesim)
	$(call stage,characterisation,$(MAKE) --no-print-directory charz lib)
	$(call stage,block,$(MAKE) --no-print-directory block-flow)
	@echo "== signoff/pending (items not met or not built; none is skipped silently):"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(empty)"
	$(call stage,signoff,$(SIGNOFF) run signoff/uvring.toml)

venv-stage:
	$(call stage,venv,$(MAKE) --no-print-directory venv)

signoff:
	$(SIGNOFF) run signoff/uvring.toml

# copy the built Liberty (where `make lib` wrote one), then the CDL, LEF and Verilog written
# from it, over the committed ones
views: | $(VENV_DONE)
	if [ -f $(BUILD)/lib/uvring_tt.lib ]; then cp $(BUILD)/lib/uvring_*.lib lib/; fi
	$(MAKE) --no-print-directory cells
	for v in $(VIEWS); do for c in $(CELLS); do \
	  ext=$$( [ $$v = verilog ] && echo v || echo $$v ); \
	  cp $(BUILD)/$$v/$$c.$$ext $$v/$$c.$$ext; done; done

# Datasheets read the committed views only, so that signoff's rebuilt check can hold the
# committed pages equal to build/datasheets. The pictures are drawn from build/gds and stay
# out of that check.
.PHONY: datasheets datasheet-pages

# the pages under build/datasheets
datasheet-pages: | $(VENV_DONE)
	$(PYTHON) -m uvring.datasheet --out $(BUILD)/datasheets

# the pages with a picture of each layout, copied over doc/datasheets
datasheets: cells | $(VENV_DONE)
	rm -rf $(BUILD)/datasheets
	$(PYTHON) -m uvring.datasheet --out $(BUILD)/datasheets --gds $(BUILD)/gds
	cp $(BUILD)/datasheets/*.rst $(BUILD)/datasheets/*.png doc/datasheets/

clean:
	rm -rf $(BUILD)
