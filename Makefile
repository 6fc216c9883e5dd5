# make builds the library; make test builds it, runs the tests and signs it off.

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/hirail.toml
SOURCES := $(shell find hirail cells -type f -not -name '*.pyc') requirements.txt

.PHONY: all deps cells lef extract lib verilog benches block signoff test loop clean

all: build/.verilog build/.lef build/.benches

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build
	touch $@

build/.cells: build/.deps $(SOURCES)
	$(PYTHON) -m hirail.build cells
	touch $@

build/.lef: build/.cells
	$(PYTHON) -m hirail.build lef
	touch $@

build/.extract: build/.cells $(CONFIG)
	$(SIGNOFF) extract $(CONFIG)
	touch $@

build/.lib: build/.extract
	$(PYTHON) -m hirail.build lib
	touch $@

build/.verilog: build/.lib
	$(PYTHON) -m hirail.build verilog
	touch $@

build/.benches: build/.deps $(SOURCES)
	$(PYTHON) -m hirail.build benches
	touch $@

# proof block: ORFS on sky130hd through the final GDS, then pin access, polarity and the routed rail pairs
BLOCK_FLOW = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	WORK_HOME=$(CURDIR)/build/block
BLOCK_LOGS := build/block/logs/sky130hd/drfl_pipe4/base
BLOCK_RESULTS := build/block/results/sky130hd/drfl_pipe4/base

build/.block: build/.cells $(wildcard block/*) $(wildcard lef/*.lef) lib/hirail__tt_025C_1v80.lib \
		hirail/access.py hirail/polarity.py hirail/spef.py cells/polarity.toml
	@test -f "$(FLOW_HOME)/Makefile" || { echo "block: no ORFS Makefile in FLOW_HOME ($(FLOW_HOME))"; exit 1; }
	rm -rf build/block
	mkdir -p build/block
	status=0; \
	$(BLOCK_FLOW) finish > build/block/flow.txt 2>&1 || status=$$?; \
	$(PYTHON) -m hirail.access --grt $(BLOCK_LOGS)/5_1_grt.log --route $(BLOCK_LOGS)/5_2_route.log \
		--def $(BLOCK_RESULTS)/6_final.def || status=1; \
	$(PYTHON) -m hirail.polarity $(BLOCK_RESULTS)/6_final.v || status=1; \
	$(PYTHON) -m hirail.spef $(BLOCK_RESULTS)/6_final.v $(BLOCK_RESULTS)/6_final.spef > build/block/rail_pairs.txt \
		&& cat build/block/rail_pairs.txt || status=1; \
	if [ $$status -ne 0 ]; then echo "block: the flow's output is in build/block/flow.txt"; fi; \
	exit $$status
	touch $@

cells: build/.cells
lef: build/.lef
extract: build/.extract
lib: build/.lib
verilog: build/.verilog
benches: build/.benches
block: build/.block

signoff: all
	$(SIGNOFF) run $(CONFIG)

test: all build/.block
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)
	$(PYTHON) -m hirail.balance --report build/signoff/hirail/report.json
	$(PYTHON) -m hirail.wiring

# sizing loop for one cell, outside CI: make loop CELL=drxor2p_1 [EVALS=150 SEED=1 JOBS=cores]
EVALS ?= 150
SEED ?= 1
JOBS ?= $(shell nproc)

loop: build/.deps
	@test -n "$(CELL)" || { echo "loop: name a cell, as in make loop CELL=drxor2p_1"; exit 1; }
	$(PYTHON) -m hirail.loop $(CELL) --evals $(EVALS) --seed $(SEED) --jobs $(JOBS)

clean:
	rm -rf build
