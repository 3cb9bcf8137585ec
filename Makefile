# uvring: one Makefile drives the package (architecture section 4).
#
#   make            build the library: every cell's views under build/
#   make check      the tests: pytest, the build, then `signoff run` whole; prints signoff/pending
#   make views      copy the built CDL, LEF and Verilog over the committed ones (after a change)
#   make extracted  the netlists that `signoff extract` writes, which the characteriser reads
#
# Each stage of `make check` prints its wall time.

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
# Central cells first, so that a broken central cell stops the run early.
CELLS := uv_c2_1 uv_c2r_1 uv_c2s_1

VIEWS := cdl lef verilog

.PHONY: all cells extracted check test signoff views clean

all: cells

cells: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: uvring/cells/%.py uvring/*.py
	$(PYTHON) -m uvring views $* --build $(BUILD)

# stage NAME, COMMAND: run COMMAND and print its wall time, keeping its exit status.
define stage
	@s=$$(date +%s); echo "== stage $(1)"; $(2); rc=$$?; \
	echo "== stage $(1): $$(( $$(date +%s) - s )) s wall (exit $$rc)"; exit $$rc
endef

extracted: cells
	$(SIGNOFF) extract signoff/uvring.toml $(CELLS)

test:
	$(call stage,pytest,$(PYTHON) -m pytest -q tests)

check: test
	$(call stage,cells,$(MAKE) --no-print-directory cells)
	@echo "== signoff/pending (items not met or not built; none is skipped silently):"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(empty)"
	$(call stage,signoff,$(SIGNOFF) run signoff/uvring.toml)

signoff:
	$(SIGNOFF) run signoff/uvring.toml

views: cells
	for v in $(VIEWS); do for c in $(CELLS); do \
	  ext=$$( [ $$v = verilog ] && echo v || echo $$v ); \
	  cp $(BUILD)/$$v/$$c.$$ext $$v/$$c.$$ext; done; done

clean:
	rm -rf $(BUILD)
