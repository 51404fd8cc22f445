# ---------------------------------------------------------------------------
# Makefile
# Build and check the whittle-tree library
# ---------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PYTHON    ?= python3
VENV      := build/venv
CELLS     := $(notdir $(wildcard cells/wt_*))
GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)
DRIVERS   := sg13g2_inv_1 sg13g2_buf_1
SPICE     := $(CELLS:%=build/extracted/%.spice) $(DRIVERS:%=build/extracted/%.spice)
LIBERTY   := build/lib/whittle_tt_1p20V_25C.lib build/lib/whittle_ss_1p08V_125C.lib
KIT_TREE  := build/extracted/sg13g2_mux2_1.spice build/extracted/sg13g2_mux4_1.spice
VERILOG   := $(CELLS:%=build/verilog/%.v)
LAYOUT    := $(wildcard layout/*.rb)

export PDK_ROOT FLOW_HOME

.PHONY: all library cells lef extract lib classes kit-lib verilog views pinaccess drive block timing crosscheck netsim tree64-netlists tree64 tree64-full study doc check test signoff clean
.SECONDEXPANSION:

all: library block

library: cells lef lib verilog

# ---------------------------------------------------------------------------
# Layout and LEF
# ---------------------------------------------------------------------------

cells: $(GDS)

build/gds/%.gds: cells/$$*/$$*.rb $(LAYOUT)
	$(PYTHON) -m whittle.layout gds $*

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl layout/lef.tcl
	$(PYTHON) -m whittle.layout lef $*

# ---------------------------------------------------------------------------
# Extraction, Liberty and Verilog
# ---------------------------------------------------------------------------

extract: $(SPICE)

# signoff extract writes every netlist it is given in one run. sg13g2_inv_1
# drives the data pins for the select-arc margin, and both kit cells drive
# wt_tgmux2_1 in tests/test_driven_path.py
$(SPICE) &: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl)
	signoff extract signoff/whittle.toml $(CELLS) $(DRIVERS)

lib: $(LIBERTY)

$(LIBERTY) &: $(SPICE) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef) whittle/characterise.py whittle/liberty.py whittle/spice.py
	$(PYTHON) -m whittle.characterise --out build/lib

# Grids of every side-state class, to measure how far the cover falls short,
# about 100 CPU-minutes
classes: $(SPICE)
	$(PYTHON) -m whittle.characterise --every-class --out build/classes \
		--work build/characterise/classes

# Kit cells for the comparisons of the datasheets, never part of the library
KIT_CELLS := sg13g2_inv_1 sg13g2_mux2_1 sg13g2_mux4_1

kit-lib: $(SPICE) $(KIT_TREE)
	$(PYTHON) -m whittle.characterise --kit ihp-sg13g2 $(KIT_CELLS) --out build/kit \
		--work build/characterise/kit

verilog: $(VERILOG)

$(VERILOG) &: $(LIBERTY) whittle/verilog.py whittle/liberty.py
	$(PYTHON) -m whittle.verilog $(CELLS) \
		--typical build/lib/whittle_tt_1p20V_25C.lib --out build/verilog

# Copy rebuilt LEF, Liberty and Verilog over the committed views
views: lef lib verilog
	for cell in $(CELLS); do \
		cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; \
		cp build/verilog/$$cell.v cells/$$cell/$$cell.v; \
	done
	cp $(LIBERTY) lib/

# OpenROAD pin access of the committed LEF of every cell
pinaccess:
	$(PYTHON) -m whittle.pinaccess

# ---------------------------------------------------------------------------
# Drive
# ---------------------------------------------------------------------------

DRIVEN := wt_tmux2i_1

# Pull-up and pull-down resistance at tt against sg13g2_inv_1
drive: $(DRIVEN:%=build/gds/%.gds)
	signoff extract signoff/whittle.toml sg13g2_inv_1 $(DRIVEN)
	$(PYTHON) -m whittle.drive $(DRIVEN)

# ---------------------------------------------------------------------------
# Routed block
# ---------------------------------------------------------------------------

BLOCK       := build/block
BLOCK_FLOW  := $(BLOCK)/mux64/results/ihp-sg13g2/mux64/base
BLOCK_VIEWS := $(BLOCK)/mux64.odb $(BLOCK)/mux64.gds $(BLOCK)/mux64.v $(BLOCK)/mux64.spef $(BLOCK)/mux64.sdc
CORES       ?= $(shell nproc)

block: $(BLOCK_VIEWS)

# The flow runs in a folder of its own and starts afresh, because it does
# not notice a changed library view
$(BLOCK_VIEWS) &: $(wildcard block/mux64/*) whittle/hold.tcl whittle/release.tcl $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef) lib/whittle_tt_1p20V_25C.lib lib/whittle_ss_1p08V_125C.lib
	rm -rf $(BLOCK)/mux64
	mkdir -p $(BLOCK)/mux64
	cd $(BLOCK)/mux64 && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/block/mux64/config.mk WORK_HOME=$(CURDIR)/$(BLOCK)/mux64 \
		NUM_CORES=$(CORES) > flow.log 2>&1 || { tail -40 flow.log; exit 1; }
	cp $(BLOCK_FLOW)/6_final.odb $(BLOCK)/mux64.odb
	cp $(BLOCK_FLOW)/6_final.gds $(BLOCK)/mux64.gds
	cp $(BLOCK_FLOW)/6_final.v $(BLOCK)/mux64.v
	cp $(BLOCK_FLOW)/6_final.spef $(BLOCK)/mux64.spef
	cp $(BLOCK_FLOW)/6_final.sdc $(BLOCK)/mux64.sdc

# OpenSTA at every locked corner, with the select-arc margin of each
# library cell that carries one
timing: block
	@start=$$(date +%s); \
	$(PYTHON) -m whittle.timing; status=$$?; \
	echo "stage timing: $$(( $$(date +%s) - start )) s"; exit $$status

# OpenSTA against ngspice on the s1 path of the block, a report that fails
# only when it cannot be made
crosscheck: block $(SPICE) build/extracted/sg13g2_dfrbpq_1.spice
	@start=$$(date +%s); \
	$(PYTHON) -m whittle.crosscheck; status=$$?; \
	echo "stage crosscheck: $$(( $$(date +%s) - start )) s"; exit $$status

build/extracted/sg13g2_dfrbpq_1.spice:
	signoff extract signoff/whittle.toml sg13g2_dfrbpq_1

# Routed netlist with the library's X-driving models, in Icarus Verilog
netsim: block
	$(PYTHON) -m whittle.netsim

# ---------------------------------------------------------------------------
# 64:1 reference bench
# ---------------------------------------------------------------------------

tree64-netlists: $(SPICE) $(KIT_TREE)

$(KIT_TREE) &:
	signoff extract signoff/whittle.toml sg13g2_mux2_1 sg13g2_mux4_1

# Both benches at one corner outside signoff, on build/extracted
CORNER ?= tt

tree64: tree64-netlists
	$(PYTHON) -m whittle.tree64 delay --corner $(CORNER)
	$(PYTHON) -m whittle.tree64 energy --corner $(CORNER)

# Energy of all five trees at both corners and the step checks, about four
# CPU-hours, run at each review and before a release
tree64-full: tree64-netlists
	$(PYTHON) -m whittle.tree64 full --report doc/tree64.rst

# ---------------------------------------------------------------------------
# Parts of the first release not built yet
# ---------------------------------------------------------------------------

study doc:
	@echo "make $@: not built yet, see the whittle-tree rows of signoff/pending" >&2
	@exit 1

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

$(VENV)/bin/pytest: tests/requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet -r tests/requirements.txt
	touch $@

# Every stage runs, and any failing fails the check
check: all
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory timing || status=1; \
	$(MAKE) --no-print-directory crosscheck || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

test: $(VENV)/bin/pytest tree64-netlists
	@start=$$(date +%s); \
	$(VENV)/bin/python -m pytest -q tests; status=$$?; \
	echo "stage pytest: $$(( $$(date +%s) - start )) s"; exit $$status

signoff: all
	@start=$$(date +%s); \
	signoff run signoff/whittle.toml; status=$$?; \
	echo "stage signoff: $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
