# ==============================================================================
# Makefile  build and sign-off of the Tuvex library
# ==============================================================================

PYTHON_EXE ?= python3
VENV       := .venv
PYTHON     := $(VENV)/bin/python

FILLS   := tuvex__fill_1 tuvex__fill_2 tuvex__fill_4 tuvex__fill_8
CELLS   := tuvex__inv_1 tuvex__tap_1 tuvex__tie_1 tuvex__dff_tg_1 tuvex__buf_1 tuvex__clkbuf_1 $(FILLS)
LIB_CELLS := $(CELLS)
CONFIGS := signoff/tuvex.toml signoff/arrays.toml
ARRAY_LISTS := $(wildcard tests/cases/arrays/*.toml)

LEF_CLASS_tuvex__tap_1 := CORE WELLTAP
$(foreach fill,$(FILLS),$(eval LEF_CLASS_$(fill) := CORE SPACER))

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/tuvex_site.lef
LAYOUT_SOURCES := rules/sky130_hv.toml tuvex/rules.py tuvex/layers.py $(wildcard tuvex/layout/*.py)

.PHONY: all cells arrays lib verilog test unit signoff review clean

all: cells arrays lib verilog

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

$(VENV)/installed: requirements.txt
	$(PYTHON_EXE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

cells: $(GDS) $(LEF)

build/gds/%.gds: $(LAYOUT_SOURCES) | $(VENV)/installed
	$(PYTHON) -m tuvex.layout --out build/gds $*

build/lef/tuvex_site.lef: rules/sky130_hv.toml tuvex/rules.py tuvex/views/techlef.py | $(VENV)/installed
	$(PYTHON) -m tuvex.views.techlef --out $@

build/lef/%.lef: build/gds/%.gds netlists/%.cdl tuvex/views/abstract.py tuvex/layers.py | $(VENV)/installed
	$(PYTHON) -m tuvex.views.abstract --gds $< --cell $* --cdl netlists/$*.cdl \
	    --class "$(or $(LEF_CLASS_$*),CORE)" --out $@

# implant continuity arrays: GDS into build/arrays/, CDL into netlists/arrays/
arrays: build/arrays/built

build/arrays/built: $(ARRAY_LISTS) $(GDS) $(CELLS:%=netlists/%.cdl) tuvex/proof/arrays.py tuvex/views/abstract.py \
                    rules/sky130_hv.toml | $(VENV)/installed
	$(PYTHON) -m tuvex.proof.arrays --out build/arrays --cdl netlists/arrays $(ARRAY_LISTS)
	touch $@

# ------------------------------------------------------------------------------
# Liberty and Verilog
# ------------------------------------------------------------------------------

# signoff extract writes the netlist that the characteriser and sign-off both simulate
build/extracted/done: $(LIB_CELLS:%=build/gds/%.gds) $(LIB_CELLS:%=netlists/%.cdl)
	signoff extract signoff/tuvex.toml $(LIB_CELLS)
	touch $@

lib: build/characterise/done

build/characterise/done: build/extracted/done $(wildcard tuvex/characterise/*.py) tuvex/views/liberty.py \
                         tuvex/views/abstract.py tuvex/spice/corners.py tuvex/spice/spicelog.py \
                         signoff/tuvex.limits.toml | $(VENV)/installed
	$(PYTHON) -m tuvex.characterise --runs build/characterise --lib build/lib $(LIB_CELLS)
	touch $@

verilog: build/verilog/done

build/verilog/done: build/characterise/done tuvex/views/verilog.py | $(VENV)/installed
	$(PYTHON) -m tuvex.views.verilog --lib build/lib/tuvex__tt_025C_3v30.lib --out build/verilog $(LIB_CELLS)
	touch $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: unit signoff

# pytest exits 5 when it collects nothing, which must fail here
unit: lib | $(VENV)/installed
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; exit 1; fi; \
	exit $$status

signoff: cells arrays lib verilog
	@echo "==> signoff/pending"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	    echo "==> signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Design review
# ------------------------------------------------------------------------------

# schematic-level cases of the design review, not part of test
review: | $(VENV)/installed
	$(PYTHON) -m tuvex.study.review

clean:
	rm -rf build
