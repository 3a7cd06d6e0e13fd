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

.PHONY: all schematics netlists rtl test signoff typical nx-plot logic pending clean

all: netlists rtl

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

pending:
	@grep -vE '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
