# ----------------------------------------------------------------------
# Makefile  builds netlists and co-simulation, runs benches and tests
# ----------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS   := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCHEMATICS))
COSIM      := build/cosim/celer_cal_cosim.so
LAYOUTS    := $(patsubst layout/%.tcl,build/gds/%.gds,$(filter-out layout/common.tcl,$(wildcard layout/*.tcl)))
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps all netlists cosim layout pairs plot test unit signoff run crossings samples logic flow records datasheet clean
.DELETE_ON_ERROR:

all: netlists cosim layout

# ---------------------------------------------------------------- netlists
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; exit 1; }
	@! grep -qi 'unresolved\|error' $@ || { echo "netlist of $* is incomplete"; exit 1; }

# ---------------------------------------------------------------- co-simulation
# vlnggen names its output after a .v source, so with .sv it writes ".so"
# and ngspice exits 0 even when Verilator fails; the mv catches both.
cosim: $(COSIM)

$(COSIM): $(wildcard rtl/*.sv)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module celer_cal_cosim $(abspath $^)
	mv build/cosim/.so $@

# ---------------------------------------------------------------- layout
# Magic runs in an empty folder for each cell, because gencell reads any
# cell of the same name that it finds in the working directory.
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl layout/common.tcl
	rm -rf build/layout/$* $@ && mkdir -p build/layout/$* build/gds
	cd build/layout/$* && LAYOUT_GDS=../../gds/$*.gds magic -dnull -noconsole \
	    -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null >magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*/magic.log; echo "magic wrote no $@"; exit 1; }
	@grep '^$*:' build/layout/$*/magic.log

# extracted capacitance of the core's p and n nets, matched within 2 %
pairs: build/gds/ncap_core.gds
	signoff extract signoff/ncap_core.toml ncap_core
	$(PYTHON) layout/net_pairs.py build/extracted/ncap_core.spice

plot: $(patsubst build/gds/%.gds,doc/%_layout.png,$(LAYOUTS))

doc/%_layout.png: build/gds/%.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# ---------------------------------------------------------------- checks
test: deps all pairs unit signoff

unit:
	$(PYTHON) -m pytest -q tests/cases

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# ---------------------------------------------------------------- logic
logic:
	$(PYTHON) -m meas.logic build/logic

# ---------------------------------------------------------------- python packages
# requirements.txt names what the model, the measurements and the tests import
deps:
	@$(PYTHON) -c 'import numpy, scipy, matplotlib, pytest' 2>/dev/null || \
	    $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# ---------------------------------------------------------------- main job
run: deps all
	$(PYTHON) -m meas.mainjob

# ---------------------------------------------------------------- crossings
# Outside CI: 40 signoff sim runs, six at a time, rewrite doc/crossings.rst.
crossings: all
	$(PYTHON) -m meas.crossings

# ---------------------------------------------------------------- mismatch samples
# Outside CI: the top bench's 16 samples at slow and at fast, both corners at
# once with four runs each, rewrite doc/samples.rst.
samples: all
	$(PYTHON) -m meas.samples

# ---------------------------------------------------------------- flow
# The stock OpenROAD flow of celer_cal on two cores, with its figures.
flow:
	$(PYTHON) -m meas.flow build/flow

# ---------------------------------------------------------------- model records
# Outside CI: the model bench at three corners, then the code sweep, the
# logic bench's plant cases and three plots, named after the commit.
records: all
	$(PYTHON) -m model.records run
	$(PYTHON) -m model.records write "signoff sim of $$(git rev-parse --short HEAD)"

# ---------------------------------------------------------------- datasheet
# Tables of doc/datasheet.rst and README.md from the last signoff run of
# both configurations; RUN names that run.
datasheet:
	@test -n "$(RUN)" || { echo 'make datasheet RUN="CI run of HASH"'; exit 1; }
	$(PYTHON) doc/tables.py "$(RUN)" build/signoff/celer/spec/values.csv \
	    build/signoff/ncap_core/spec/values.csv build/signoff/strongarm/spec/values.csv \
	    doc/datasheet.rst README.md

clean:
	rm -rf build
