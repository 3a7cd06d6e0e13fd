# finebias-lna build and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/finebias_lna.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home

CELLS := lna_core lna_load trim_dac strongarm_latch
SCHEMATICS := $(CELLS:%=xschem/%.sch)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
TYPICAL_BENCHES := nx_sweep sp noise op startup

.PHONY: setup all schematics netlists rtl test signoff typical nx-plot logic pending clean

all: netlists rtl

# Packages of a fresh machine: Debian's for the build, PyPI's for what the scripts import
setup:
	@missing=""; for tool in make patch; do command -v $$tool >/dev/null 2>&1 || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; fi
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy scikit-rf matplotlib pytest klayout
	@for tool in ngspice xschem iverilog vvp yosys $(SIGNOFF); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "missing kit: $(PDK_ROOT)/ihp-sg13g2" >&2; exit 1; }

# Schematics are typed out by their block scripts
schematics: $(SCHEMATICS)

xschem/%.sch: xschem/%.py xschem/schgen.py
	cd xschem && $(PYTHON) $*.py

# xschem needs its own folder under HOME in a fresh environment
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# SAR model for d_cosim
rtl: build/rtl/trim_sar_cosim.vvp

build/rtl/trim_sar_cosim.vvp: rtl/trim_sar.sv rtl/trim_sar_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Tests: the project's own pytest, then the whole sign-off
test: all
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

# The whole sign-off; only a last line of SIGNOFF PASS is signed off
signoff: all
	$(SIGNOFF) run $(CONFIG)

# Main job: every transistor bench at the typical corner
typical: all
	@for bench in $(TYPICAL_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

nx-plot: all
	$(PYTHON) -m finebias.nx_plot --output doc/nx_sweep.png

logic:
	bash benches/logic.sh

# Core layout (block owned by the layout script's author; fill in)
layout: build/gds/lna_core.gds

build/gds/lna_core.gds: build/xschem/lna_core.spice
	@echo "lna_core layout is not drawn yet" >&2; exit 1

layout-plot: build/gds/lna_core.gds
	@echo "no layout plot yet" >&2; exit 1

# Crossings of the ranges, run outside CI. The table is written even when a row misses,
# so that the miss is recorded, and the target then fails with signoff's status.
crossings: all
	$(SIGNOFF) run crossings/crossings.toml -j 2; status=$$?; \
	$(PYTHON) crossings/table.py || status=1; \
	exit $$status

pending:
	@grep -vE '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
