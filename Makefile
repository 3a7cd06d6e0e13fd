# finebias-lna build and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home

CELLS := lna_core lna_load trim_dac strongarm_latch
SCHEMATICS := $(CELLS:%=xschem/%.sch)
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all schematics netlists clean

all: netlists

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

clean:
	rm -rf build
