# ----------------------------------------------------------------------------------------
# Makefile  Library build, committed views, extraction and checks
# ----------------------------------------------------------------------------------------
PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
# Central cells first, so that a broken central cell stops the run early.
CELLS := uv_c2_1 uv_c2r_1 uv_c2s_1 uv_drreg_r_1 uv_drreg_s_1
CORNERS := tt ss
JOBS ?= $(shell nproc)

# committed views
VIEWS := cdl lef verilog
comma := ,

.PHONY: all cells ring extracted charz lib check test signoff views clean

all: cells

# every cell's views under build/
cells: $(CELLS:%=$(BUILD)/gds/%.gds)

# The Verilog model's specify block is read from the committed typical Liberty.
$(BUILD)/gds/%.gds: uvring/cells/%.py uvring/*.py lib/uvring_tt.lib
	$(PYTHON) -m uvring views $* --build $(BUILD)

# the three rings of uv_ringtop as structural Verilog, with each ring's census
ring:
	$(PYTHON) -m uvring.ring --out $(BUILD)/ring/uv_ringtop.v

# stage NAME, COMMAND: run COMMAND and print its wall time, keeping its exit status.
define stage
	@s=$$(date +%s); echo "== stage $(1)"; $(2); rc=$$?; \
	echo "== stage $(1): $$(( $$(date +%s) - s )) s wall (exit $$rc)"; exit $$rc
endef

# netlists that `signoff extract` writes, which the characteriser reads
extracted: cells
	$(SIGNOFF) extract signoff/uvring.toml $(CELLS)

# every arc, capacitance, constraint and held state of every cell at every corner, one pool
charz: extracted
	$(PYTHON) -m uvring charz $(CELLS) --corner $(subst $(eval) ,$(comma),$(CORNERS)) --jobs $(JOBS)

# statetable Liberty of each corner from build/charz/CELL_CORNER.json; characterises nothing
lib:
	mkdir -p $(BUILD)/lib
	for k in $(CORNERS); do \
	  $(PYTHON) -m uvring.liberty --corner $$k --out $(BUILD)/lib/uvring_$$k.lib || exit 1; done

test:
	$(call stage,pytest,$(PYTHON) -m pytest -q tests)

# pytest, the build, the rings, signoff/pending, then `signoff run` whole
check: test
	$(call stage,cells,$(MAKE) --no-print-directory cells)
	$(call stage,ring,$(MAKE) --no-print-directory ring)
	$(call stage,characterisation,$(MAKE) --no-print-directory charz lib)
	@echo "== signoff/pending (items not met or not built; none is skipped silently):"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(empty)"
	$(call stage,signoff,$(SIGNOFF) run signoff/uvring.toml)

signoff:
	$(SIGNOFF) run signoff/uvring.toml

# copy the built Liberty (where `make lib` wrote one), then the CDL, LEF and Verilog written
# from it, over the committed ones
views:
	if [ -f $(BUILD)/lib/uvring_tt.lib ]; then cp $(BUILD)/lib/uvring_*.lib lib/; fi
	$(MAKE) --no-print-directory cells
	for v in $(VIEWS); do for c in $(CELLS); do \
	  ext=$$( [ $$v = verilog ] && echo v || echo $$v ); \
	  cp $(BUILD)/$$v/$$c.$$ext $$v/$$c.$$ext; done; done

clean:
	rm -rf $(BUILD)
