# seicycle

CORNER ?= tt
VDD    ?= 1.8
TEMP   ?= 27
SEED   ?= 1
SAMPLES ?= 3
JOBS   ?= $(shell nproc)

CONFIG  := signoff/seicycle.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  := .venv/bin/python
PYTHON_EXE ?= python3
COSIM   := build/rtl/seicycle_cosim.so
RTL     := rtl/seicycle_logic.sv rtl/cosim/seicycle_cosim.v

.PHONY: all venv cosim layout extract sim mc model linearity crossings test pytest signoff results datasheet pnr logic gatesim clean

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

# MDAC core layout from the kit's generators. A Tcl error inside a generator
# is printed but does not stop Magic, so the log is searched for errors too.
LAYOUT  := build/layout/mdac_core.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(LAYOUT)
$(LAYOUT): layout/mdac_core.tcl
	rm -f $@ && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mdac_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@if grep -iq "error\|wrong # args\|must be" build/layout/magic.log || ! test -f $@; then \
	  cat build/layout/magic.log; echo "make layout: magic did not write a clean $@"; rm -f $@; false; fi

# DRC, LVS and the residue row on the extracted core
extract: layout
	signoff run signoff/mdac_core.toml -j $(JOBS)

# Levels bench at one point
sim: venv cosim layout
	signoff sim $(CONFIG) levels --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --out build/sim
	$(PYTHON) -m seicycle.show_codes build/sim

# A few mismatch samples of the gain and comparator offset benches from one seed.
# The rows' 3-sigma bounds from so few samples gate nothing (the sign-off run takes
# 20), so a missed row does not stop the target, but every sample must give its figure.
mc: venv layout
	-signoff sim $(CONFIG) gain cmp_offset --samples $(SAMPLES) --seed $(SEED) -j $(JOBS) --out build/mc
	@set -e; for bench in gain cmp_offset; do \
	  logs=$$(ls build/mc/spec/$$bench/*/run.log 2>/dev/null | wc -l); \
	  test "$$logs" -eq $(SAMPLES) || { echo "make mc: $$bench ran $$logs of $(SAMPLES) samples"; exit 1; }; \
	  for log in build/mc/spec/$$bench/*/run.log; do \
	    line=$$(grep -E '^(error_pct|offset_mv) = ' $$log) || { echo "make mc: no figure in $$log"; exit 1; }; \
	    echo "$$bench $$(basename $$(dirname $$log)): $$line"; \
	  done; \
	done

# Converter model with the block parameters of one corner
model: venv cosim layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model

# Code histogram, DNL, INL and a long spectrum from the model at one corner, recorded in doc/
LINEARITY := build/linearity
linearity: venv cosim layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(LINEARITY)
	$(PYTHON) -m seicycle.model records --parameters $(LINEARITY)/spec/model/$(CORNER)/nominal.params --out $(LINEARITY)/records
	$(PYTHON) -m seicycle.linearity $(LINEARITY)/records/histogram.codes $(LINEARITY)/records/fft.codes doc/linearity \
	  "model with the nominal parameters of commit $(shell git rev-parse --short HEAD)" $(CORNER) | tee $(LINEARITY)/linearity.log

# Logic bench and reset test in Icarus, on the model
logic: venv
	signoff sim $(CONFIG) logic --out build/logic

# Each block's shortest bench at the crossings of the ranges, recorded in the design notes
crossings: venv cosim
	$(PYTHON) -m seicycle.crossings $(JOBS)

# Logic placed and routed by the stock OpenROAD flow
pnr: venv
	signoff sim $(CONFIG) pnr --out build/pnr

# Logic bench on the routed netlist of the last make pnr, with the kit's cell models
PNR_NETLIST := build/pnr/spec/pnr/tt/orfs/results/sky130hd/seicycle_logic/base/6_final.v
gatesim: venv
	test -f $(PNR_NETLIST) || { echo "make gatesim: no $(PNR_NETLIST), run make pnr first"; exit 1; }
	$(PYTHON) -m seicycle.logic --netlist $(PNR_NETLIST) --dir build/gatesim

pytest: venv
	$(PYTHON) -m pytest -q

signoff: venv cosim layout
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS); \
	done

test: pytest mc signoff

# README table from the last signoff run
RUN_DIR := build/signoff/seicycle
results: venv
	$(PYTHON) -m seicycle.results $(CONFIG) $(RUN_DIR) README.md

# Datasheet and its figures from the last signoff run and the last make linearity
datasheet: venv layout
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT) doc/figures/mdac_core_layout.png
	$(PYTHON) -m seicycle.datasheet $(CONFIG) $(RUN_DIR) doc/datasheet.rst.in doc/datasheet.rst

clean:
	rm -rf build
