# ----------------------------------------------------------------------------------------
# Makefile  Library build, committed views, extraction and checks
# ----------------------------------------------------------------------------------------
PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
# Central cells first, so that a broken central cell stops the run early.
CELLS := uv_c2_1 uv_c2r_1 uv_c2s_1

# committed views
VIEWS := cdl lef verilog

.PHONY: all cells extracted check test signoff views clean

all: cells

# every cell's views under build/
cells: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: uvring/cells/%.py uvring/*.py
	$(PYTHON) -m uvring views $* --build $(BUILD)

# stage NAME, COMMAND: run COMMAND and print its wall time, keeping its exit status.
define stage
	@s=$$(date +%s); echo "== stage $(1)"; $(2); rc=$$?; \
	echo "== stage $(1): $$(( $$(date +%s) - s )) s wall (exit $$rc)"; exit $$rc
endef

# netlists that `signoff extract` writes, which the characteriser reads
extracted: cells
	$(SIGNOFF) extract signoff/uvring.toml $(CELLS)

test:
	$(call stage,pytest,$(PYTHON) -m pytest -q tests)

# pytest, the build, signoff/pending, then `signoff run` whole
check: test
	$(call stage,cells,$(MAKE) --no-print-directory cells)
	@echo "== signoff/pending (items not met or not built; none is skipped silently):"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(empty)"
	$(call stage,signoff,$(SIGNOFF) run signoff/uvring.toml)

signoff:
	$(SIGNOFF) run signoff/uvring.toml

# copy the built CDL, LEF and Verilog over the committed ones
views: cells
	for v in $(VIEWS); do for c in $(CELLS); do \
	  ext=$$( [ $$v = verilog ] && echo v || echo $$v ); \
	  cp $(BUILD)/$$v/$$c.$$ext $$v/$$c.$$ext; done; done

clean:
	rm -rf $(BUILD)
