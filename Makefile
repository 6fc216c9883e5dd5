# make builds the library; make test builds it, runs the tests and signs it off.

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/hirail.toml
SOURCES := $(shell find hirail cells -type f -not -name '*.pyc') requirements.txt

.PHONY: all deps cells lef extract lib verilog benches access signoff test clean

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

# pin-access trial: ORFS on sky130hd through detailed routing, then hirail.access
ACCESS_FLOW = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/access/config.mk \
	WORK_HOME=$(CURDIR)/build/access
ACCESS_LOGS := build/access/logs/sky130hd/access/base
ACCESS_RESULTS := build/access/results/sky130hd/access/base

build/.access: build/.cells $(wildcard block/access/*) $(wildcard lef/*.lef) lib/hirail__tt_025C_1v80.lib hirail/access.py
	@test -f "$(FLOW_HOME)/Makefile" || { echo "access: no ORFS Makefile in FLOW_HOME ($(FLOW_HOME))"; exit 1; }
	rm -rf build/access
	mkdir -p build/access
	status=0; \
	$(ACCESS_FLOW) 5_2_route > build/access/flow.txt 2>&1 && \
	$(ACCESS_FLOW) 5_2_route.odb.def >> build/access/flow.txt 2>&1 || status=$$?; \
	$(PYTHON) -m hirail.access --grt $(ACCESS_LOGS)/5_1_grt.log --route $(ACCESS_LOGS)/5_2_route.log \
		--def $(ACCESS_RESULTS)/5_2_route.odb.def || status=1; \
	if [ $$status -ne 0 ]; then echo "access: the flow's output is in build/access/flow.txt"; fi; \
	exit $$status
	touch $@

cells: build/.cells
lef: build/.lef
extract: build/.extract
lib: build/.lib
verilog: build/.verilog
benches: build/.benches
access: build/.access

signoff: all
	$(SIGNOFF) run $(CONFIG)

test: all build/.access
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)
	$(PYTHON) -m hirail.balance --report build/signoff/hirail/report.json

clean:
	rm -rf build
