# unripple library build

PYTHON ?= python3
# the checkout's own code, as the planted faults run it
UNRIPPLE ?= $(PYTHON) -m unripple
VIEWS ?= build/views
GDS ?= build/gds
# parallel ngspice, Magic, OpenROAD and sign-off runs: the cores this process may use
JOBS ?= $(shell nproc)
BLOCK ?= build/block
# one empty file for each step whose outputs are many files
STAMPS ?= build/stamps
TECH_LEF ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
KLAYOUT_TECH ?= $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt

# the sources of each stage, each stage with those below it
BASE_SOURCES := $(wildcard unripple/*.py unripple/cells/*.py)
LAYOUT_SOURCES := $(BASE_SOURCES) $(wildcard unripple/layout/*.py)
CHARACTERISE_SOURCES := $(LAYOUT_SOURCES) $(wildcard unripple/characterise/*.py)
BLOCK_SOURCES := $(CHARACTERISE_SOURCES) $(wildcard unripple/blocks/*.py)
ALL_SOURCES := $(BLOCK_SOURCES) $(wildcard unripple/study/*.py) pyproject.toml
CONFIG := signoff/unripple.toml signoff/unripple.limits.toml
ROUTED := $(BLOCK)/adder16.odb
TIMED_BLOCK := $(BLOCK)/timing/timing.json

# each step prints its wall time, under its name or its target's
TIMED = start=$$(date +%s); trap 'echo "--- $(or $(1),$@): $$(( $$(date +%s) - start )) s"' EXIT;

# the commit and date of a run, for the reports that name it
RUN_LABEL = echo "commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD 2>/dev/null || echo ' with uncommitted changes'), $$(date +%Y-%m-%d)"

# a step that fails or is stopped leaves no target behind
.DELETE_ON_ERROR:

.PHONY: library install draw extract characterise views netlist model block timing report compare size test yield signoff check clean

# every view, the extracted and characterised cells, and the routed and timed test block
library: install characterise timing

install: $(STAMPS)/installed
draw: $(STAMPS)/drawn
extract: $(STAMPS)/extracted
characterise: $(STAMPS)/characterised
netlist: $(BLOCK)/adder16.v
block: $(ROUTED)
timing: $(TIMED_BLOCK)

$(STAMPS)/installed: $(ALL_SOURCES)
	@$(call TIMED,install) $(PYTHON) -m pip install --quiet .
	@mkdir -p $(@D) && touch $@

$(STAMPS)/drawn: $(STAMPS)/installed $(LAYOUT_SOURCES)
	@$(call TIMED,draw) $(UNRIPPLE) draw --views $(VIEWS) --gds $(GDS)
	@touch $@

$(STAMPS)/extracted: $(STAMPS)/drawn $(CONFIG)
	@$(call TIMED,extract) signoff extract -j $(JOBS) signoff/unripple.toml
	@touch $@

$(STAMPS)/characterised: $(STAMPS)/extracted $(CHARACTERISE_SOURCES)
	@$(call TIMED,characterise) $(UNRIPPLE) characterise --views $(VIEWS) --workers $(JOBS)
	@touch $@

# write the committed views (cells/, lef/, verilog/, lib/) again after a change to a description
views: $(STAMPS)/installed
	$(UNRIPPLE) draw --views . --gds $(GDS)
	signoff extract -j $(JOBS) signoff/unripple.toml
	$(UNRIPPLE) characterise --views . --workers $(JOBS)

# The 16-bit adder in its wrapper, as Verilog and SPICE. A new netlist is never left beside the routed
# block of an earlier one, so the routed files go first.
$(BLOCK)/adder16.v: $(STAMPS)/installed $(BLOCK_SOURCES) $(CONFIG)
	@rm -f $(BLOCK)/adder16.def $(BLOCK)/adder16.odb $(BLOCK)/adder16.gds $(BLOCK)/adder16_*.spef
	@$(call TIMED,netlist) $(UNRIPPLE) block --out $(BLOCK)

# place and route it in OpenROAD, merge the cells' GDS under the routing, measure the taps and extract the wires
$(ROUTED): $(BLOCK)/adder16.v $(STAMPS)/drawn flow/block.tcl flow/merge_gds.py flow/parasitics.tcl $(wildcard lef/*.lef)
	@$(call TIMED,place and route) BLOCK_DESIGN=adder16 BLOCK_NETLIST=$(BLOCK)/adder16.v BLOCK_OUT=$(BLOCK) TECH_LEF=$(TECH_LEF) \
		openroad -exit -no_init -threads $(JOBS) flow/block.tcl
	@$(call TIMED,merge GDS) $(PYTHON) flow/merge_gds.py $(BLOCK)/adder16.def $(BLOCK)/adder16.gds --design adder16 --tech $(KLAYOUT_TECH) \
		--lef $(TECH_LEF) lef/unripple12t.lef lef/unripple_*.lef --gds $(GDS)/*.gds
	$(UNRIPPLE) taps $(BLOCK)/adder16.def
	@$(call TIMED,parasitics) for rules in min nom max; do \
		BLOCK_DESIGN=adder16 BLOCK_OUT=$(BLOCK) RCX_RULES=$$rules openroad -exit -no_init flow/parasitics.tcl || exit 1; \
	done
	@$(RUN_LABEL) > $(BLOCK)/adder16.run
	@touch $@

# STA of the routed block at every corner against ngspice of the same paths
$(TIMED_BLOCK): $(ROUTED) $(STAMPS)/extracted $(wildcard lib/*.lib)
	@$(call TIMED,timing) $(UNRIPPLE) timing --out $(BLOCK)/timing --workers $(JOBS)
	@$(RUN_LABEL) > $(BLOCK)/timing/timing.run

# write reports/adder16.md again from the last block and timing runs
report: $(ROUTED) $(TIMED_BLOCK)
	@for run in $(BLOCK)/adder16.run $(BLOCK)/timing/timing.run; do \
		test -s $$run || { echo "make report: $$run is missing, so the run is unknown; remove $(ROUTED) and make timing again"; exit 1; }; \
	done
	$(UNRIPPLE) report $(BLOCK)/adder16.def --out reports/adder16.md \
		--run "\`make block\` on $$(cat $(BLOCK)/adder16.run)" \
		--timing $(TIMED_BLOCK) \
		--timing-run "\`make timing\` on $$(cat $(BLOCK)/timing/timing.run)"

# the central cells and the 16-bit adder beside the kit's, into reports/kit_comparison.md and reports/adder16_vs_kit.md
compare: $(STAMPS)/drawn $(ROUTED)
	$(UNRIPPLE) compare --workers $(JOBS)

# size one cell's transistors against its kit cell, as in make size CELL=unripple_fa_1
size: $(STAMPS)/installed
	@test -n "$(CELL)" || { echo "make size needs CELL=NAME"; exit 2; }
	$(UNRIPPLE) size $(CELL) --workers $(JOBS)

# the switch-level model of the adder over every input of widths 1 to 10
model: $(STAMPS)/installed
	$(UNRIPPLE) model

# the test files share JOBS workers, each file on one of them
test: $(STAMPS)/characterised $(TIMED_BLOCK)
	@$(TIMED) $(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile

yield: $(STAMPS)/drawn
	@$(TIMED) $(UNRIPPLE) yield --library $(GDS)

signoff: $(STAMPS)/characterised $(TIMED_BLOCK)
	@$(TIMED) signoff run -j $(JOBS) signoff/unripple.toml

# the tests, the yield deck on every drawn cell and the whole sign-off
check: test yield signoff

clean:
	rm -rf build
