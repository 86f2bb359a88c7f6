# unripple library build

PYTHON ?= python3
# the checkout's own code, as the planted faults run it
UNRIPPLE ?= $(PYTHON) -m unripple
VIEWS ?= build/views
GDS ?= build/gds
# parallel ngspice, Magic, OpenROAD and sign-off runs: the cores this process may use
JOBS ?= $(shell nproc)
BLOCK ?= build/block
TECH_LEF ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
KLAYOUT_TECH ?= $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt

.PHONY: library install draw extract characterise views netlist model block timing report compare size test yield signoff check clean

# install the package, draw every cell, extract it and characterise it, with every view
library: install draw extract characterise

install:
	$(PYTHON) -m pip install --quiet .

draw:
	$(UNRIPPLE) draw --views $(VIEWS) --gds $(GDS)

extract:
	signoff extract -j $(JOBS) signoff/unripple.toml

characterise:
	$(UNRIPPLE) characterise --views $(VIEWS) --workers $(JOBS)

# write the committed views (cells/, lef/, verilog/, lib/) again after a change to a description
views:
	$(UNRIPPLE) draw --views . --gds $(GDS)
	signoff extract -j $(JOBS) signoff/unripple.toml
	$(UNRIPPLE) characterise --views . --workers $(JOBS)

# the 16-bit adder in its wrapper, as Verilog and SPICE in build/block
netlist:
	$(UNRIPPLE) block --out $(BLOCK)

# place and route it in OpenROAD, merge the cells' GDS under the routing, and measure the taps
block: netlist
	BLOCK_DESIGN=adder16 BLOCK_NETLIST=$(BLOCK)/adder16.v BLOCK_OUT=$(BLOCK) TECH_LEF=$(TECH_LEF) \
		openroad -exit -no_init -threads $(JOBS) flow/block.tcl
	$(PYTHON) flow/merge_gds.py $(BLOCK)/adder16.def $(BLOCK)/adder16.gds --design adder16 --tech $(KLAYOUT_TECH) \
		--lef $(TECH_LEF) lef/unripple12t.lef lef/unripple_*.lef --gds $(GDS)/*.gds
	$(UNRIPPLE) taps $(BLOCK)/adder16.def
	for rules in min nom max; do \
		BLOCK_DESIGN=adder16 BLOCK_OUT=$(BLOCK) RCX_RULES=$$rules openroad -exit -no_init flow/parasitics.tcl || exit 1; \
	done

# STA of the routed block at every corner against ngspice of the same paths
timing:
	$(UNRIPPLE) timing --out $(BLOCK)/timing --workers $(JOBS)

# write reports/adder16.md again from the last block and timing runs
report:
	$(UNRIPPLE) report $(BLOCK)/adder16.def --out reports/adder16.md \
		--run "\`make block\` on commit $$(git rev-parse --short HEAD), $$(date +%Y-%m-%d)" \
		--timing $(BLOCK)/timing/timing.json \
		--timing-run "\`make timing\` on commit $$(git rev-parse --short HEAD), $$(date +%Y-%m-%d)"

# the central cells and the 16-bit adder beside the kit's, into reports/kit_comparison.md and reports/adder16_vs_kit.md
compare:
	$(UNRIPPLE) compare --workers $(JOBS)

# size one cell's transistors against its kit cell, as in make size CELL=unripple_fa_1
size:
	@test -n "$(CELL)" || { echo "make size needs CELL=NAME"; exit 2; }
	$(UNRIPPLE) size $(CELL) --workers $(JOBS)

# the switch-level model of the adder over every input of widths 1 to 10
model:
	$(UNRIPPLE) model

# each step prints its wall time
TIMED = start=$$(date +%s); trap 'echo "--- $@: $$(( $$(date +%s) - start )) s"' EXIT;

# the test files share JOBS workers, each file on one of them
test:
	@$(TIMED) $(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile

yield:
	@$(TIMED) $(UNRIPPLE) yield --library $(GDS)

signoff:
	@$(TIMED) signoff run -j $(JOBS) signoff/unripple.toml

# the tests, the yield deck on every drawn cell and the whole sign-off
check: test yield signoff

clean:
	rm -rf build
