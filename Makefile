# seicycle

CORNER ?= tt
VDD    ?= 1.8
TEMP   ?= 27
SEED   ?= 1
JOBS   ?= $(shell nproc)

CONFIG  := signoff/seicycle.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  := .venv/bin/python
COSIM   := build/rtl/seicycle_cosim.so
RTL     := rtl/seicycle_logic.sv rtl/cosim/seicycle_cosim.v

.PHONY: all venv cosim sim mc test pytest signoff results datasheet clean

all: venv cosim

# Python environment
venv: .venv/.done
.venv/.done: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

# Verilator build of the logic for d_cosim
cosim: $(COSIM)
$(COSIM): $(RTL)
	rm -rf build/rtl && mkdir -p build/rtl
	cd build/rtl && ngspice vlnggen $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $@ || (cat build/rtl/vlnggen.log; echo "vlnggen made no $@"; false)

# Levels bench at one point
sim: venv cosim
	signoff sim $(CONFIG) levels --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --out build/sim
	$(PYTHON) -m seicycle.show_codes build/sim

# One mismatch seed of the gain and comparator offset benches
mc: venv
	signoff sim $(CONFIG) gain cmp_offset --samples 1 --seed $(SEED) --out build/mc

pytest: venv
	$(PYTHON) -m pytest -q

signoff: venv cosim
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS); \
	done

test: pytest signoff

# README table and datasheet curves from the last signoff run
RUN_DIR := build/signoff/seicycle
RUN_NAME = signoff run at $(shell git rev-parse --short HEAD)
results: venv
	$(PYTHON) -m seicycle.results $(CONFIG) $(RUN_DIR) README.md

datasheet: venv
	$(PYTHON) -m seicycle.datasheet $(RUN_DIR) doc/figures "$(RUN_NAME)"

clean:
	rm -rf build
