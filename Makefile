# ---------------------------------------------------------------------------
# Makefile : build, simulate and check the ingrot phase modulator
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= python3
CELLS   := ingrot_div2 ingrot_sel ingrot_interp ingrot_buf ingrot_bias
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS = $(CELLS:%=build/xschem/%.spice) $(CELLS:%=build/xschem/%.sub)

.PHONY: all netlist

all: netlist

# Leaf netlists
netlist: $(NETLISTS) build/rtl/ingrot_ctrl_cosim.so

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/sym/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# Leaf netlists with their top line made a real subcircuit, for block benches
build/xschem/%.sub: build/xschem/%.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.subckt/,/^[^*]/s/^\*+/+/' $< > $@

# Logic for the benches' d_cosim, through Verilator
# vlnggen names its library after the first source ending in .v, so the
# sources are copied under that extension.
build/rtl/ingrot_ctrl_cosim.so: rtl/ingrot_ctrl.sv benches/ingrot_ctrl_cosim.sv
	rm -rf build/rtl/cosim
	mkdir -p build/rtl/cosim
	cp benches/ingrot_ctrl_cosim.sv build/rtl/cosim/ingrot_ctrl_cosim.v
	cp rtl/ingrot_ctrl.sv build/rtl/cosim/ingrot_ctrl.v
	cd build/rtl/cosim && ngspice vlnggen -- --top-module ingrot_ctrl_cosim ingrot_ctrl_cosim.v ingrot_ctrl.v \
	  < /dev/null > vlnggen.log 2>&1
	@test -f build/rtl/cosim/ingrot_ctrl_cosim.so || { tail -30 build/rtl/cosim/vlnggen.log; exit 1; }
	cp build/rtl/cosim/ingrot_ctrl_cosim.so $@

# Drawn interpolator core
KLAYOUT_PATH_KIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout
layout: build/gds/ingrot_interp.gds

build/gds/ingrot_interp.gds: layout/ingrot_interp.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_PATH_KIT) klayout -zz -r $< -rd out=$@

# Magic's extraction through signoff, with dummies dropped and fingers merged
.PHONY: extracted
extracted: build/extracted/ingrot_interp_reduced.spice

build/extracted/ingrot_interp_reduced.spice: build/gds/ingrot_interp.gds build/xschem/ingrot_interp.spice layout/reduce_netlist.py
	signoff extract layout/extract.toml ingrot_interp
	$(PYTHON) layout/reduce_netlist.py build/extracted/ingrot_interp.spice $@

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

.PHONY: test check demo

test: netlist extracted
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is run whole. signoff exits 0 on PASS and
# OPEN, 1 on FAIL and 2 on ERROR.
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: test
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; \
	grep -v '^\s*$$' signoff/pending; \
	exit $$status

# whole chain at typical, phase against code
demo: netlist extracted
	signoff sim signoff/ingrot.toml chain --corner tt --at segment=0,1,2,3
	$(PYTHON) scripts/plot_chain.py build/signoff/ingrot.sim.chain/spec/chain doc/chain_phase.png "chain at tt, make demo"

# Block checks of the design review, recorded in doc/block_checks.rst
.PHONY: blocks
blocks: netlist extracted
	$(PYTHON) scripts/block_checks.py

# Each block's shortest testbench at the crossed corners, recorded in doc/crossed_corners.rst
.PHONY: crossed
crossed: netlist extracted
	$(PYTHON) scripts/crossed.py

# The logic's stock OpenROAD flow, into build/flow
.PHONY: flow
flow:
	flow/run.sh build/flow

# Datasheet curves at typical, from the dnl and settling benches
.PHONY: datasheet
datasheet: netlist extracted
	signoff sim signoff/ingrot.toml dnl --corner tt --out build/signoff/datasheet_dnl
	signoff sim signoff/ingrot.toml settling --corner tt --out build/signoff/datasheet_settling
	$(PYTHON) scripts/plot_datasheet.py
