# unripple library build

PYTHON ?= python3
VIEWS ?= build/views
GDS ?= build/gds
# parallel ngspice, Magic and sign-off runs: the cores this process may use
JOBS ?= $(shell nproc)

.PHONY: library install draw extract characterise views netlist model test yield signoff check clean

# install the package, draw every cell, extract it and characterise it, with every view
library: install draw extract characterise

install:
	$(PYTHON) -m pip install --quiet .

draw:
	$(PYTHON) -m unripple.build --views $(VIEWS) --gds $(GDS)

extract:
	signoff extract -j $(JOBS) signoff/unripple.toml

characterise:
	$(PYTHON) -m unripple.characterise --views $(VIEWS) --workers $(JOBS)

# write the committed views (cells/, lef/, verilog/, lib/) again after a change to a description
views:
	$(PYTHON) -m unripple.build --views . --gds $(GDS)
	signoff extract -j $(JOBS) signoff/unripple.toml
	$(PYTHON) -m unripple.characterise --views . --workers $(JOBS)

# the 16-bit adder in its wrapper, as Verilog and SPICE in build/block
netlist:
	$(PYTHON) -m unripple.block --out build/block

# the switch-level model of the adder over every input of widths 1 to 10
model:
	$(PYTHON) -m unripple.model

# each step prints its wall time
TIMED = start=$$(date +%s); trap 'echo "--- $@: $$(( $$(date +%s) - start )) s"' EXIT;

test:
	@$(TIMED) $(PYTHON) -m pytest -q

yield:
	@$(TIMED) $(PYTHON) -m unripple.yield_deck --library $(GDS)

signoff:
	@$(TIMED) signoff run -j $(JOBS) signoff/unripple.toml

# the tests, the yield deck on every drawn cell and the whole sign-off
check: test yield signoff

clean:
	rm -rf build
