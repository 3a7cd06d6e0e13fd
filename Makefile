# finebias-lna build and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/finebias_lna.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home

CELLS := lna_core lna_load trim_dac strongarm_latch
SCHEMATICS := $(CELLS:%=xschem/%.sch)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
TYPICAL_BENCHES := nx_sweep sp noise op startup

.DEFAULT_GOAL := help
BENCH ?= sp
CORNER ?= tt

.PHONY: help bench setup all schematics netlists rtl test signoff typical nx-plot logic layout layout-plot crossings pending clean

help: ## list the targets
	@awk -F':[^#]*## ' '/^[a-zA-Z][a-zA-Z_-]*:.*## / {printf "  %-12s %s\n", $$1, $$2}' $(MAKEFILE_LIST)

all: netlists rtl ## netlist every schematic and compile the SAR for d_cosim

bench: all layout ## one bench at one corner, for example make bench BENCH=sp CORNER=slow_hot
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Packages of a fresh machine: Debian's for the build, PyPI's for what the scripts import
setup: ## install the Python packages and check for the tools and the kit
	@missing=""; for tool in make patch; do command -v $$tool >/dev/null 2>&1 || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; fi
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy scikit-rf matplotlib pytest klayout
	@for tool in ngspice xschem iverilog vvp yosys $(SIGNOFF); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "missing kit: $(PDK_ROOT)/ihp-sg13g2" >&2; exit 1; }

# Schematics are typed out by their block scripts
schematics: $(SCHEMATICS) ## type out the leaf schematics from their scripts

xschem/%.sch: xschem/%.py xschem/schgen.py
	cd xschem && $(PYTHON) $*.py

# xschem needs its own folder under HOME in a fresh environment
netlists: $(NETLISTS) ## netlist the leaf schematics with xschem

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# SAR model for d_cosim
rtl: build/rtl/trim_sar_cosim.vvp ## compile the SAR and its d_cosim wrapper with Icarus

build/rtl/trim_sar_cosim.vvp: rtl/trim_sar.sv rtl/trim_sar_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Tests: the project's own pytest, then the whole sign-off
test: all layout ## pytest, then the whole sign-off of every configuration (what CI runs)
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# The whole sign-off; only a last line of SIGNOFF PASS is signed off
signoff: all layout ## the whole sign-off of every configuration in signoff/
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# Main job: every transistor bench at the typical corner
typical: all layout ## every transistor bench of the whole LNA at tt
	@for bench in $(TYPICAL_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

nx-plot: all ## redraw doc/nx_sweep.png from the Nx sweep at tt
	$(PYTHON) -m finebias.nx_plot --output doc/nx_sweep.png

logic: ## the SAR's self-checking bench and reset test in Icarus
	bash benches/logic.sh

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Core layout, drawn by the Magic script over the kit's PCells
layout: build/gds/lna_core.gds ## the lna_core GDS from its Magic script and the schematic's device sizes

# Device sizes come from the schematic's netlist; Magic runs in its own folder so no stale .mag is loaded
build/gds/lna_core.gds: build/xschem/lna_core.spice layout/lna_core.tcl layout/pcells.py
	@mkdir -p build/gds
	rm -rf build/layout $@
	$(PYTHON) layout/pcells.py $< build/layout/cells
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/lna_core.tcl \
	  $(CURDIR)/$< cells $(CURDIR)/$@ < /dev/null > magic.log 2>&1
	@if grep -q '^Error\|^invalid command' build/layout/magic.log || [ ! -s $@ ]; then \
	  tail -20 build/layout/magic.log >&2; rm -f $@; exit 1; fi

# Picture of the layout for the documentation
layout-plot: build/gds/lna_core.gds ## doc/lna_core_layout.png from the GDS
	$(PYTHON) layout/plot.py $< doc/lna_core_layout.png

# Crossings of the ranges, run outside CI. The table is written even when a row misses,
# so that the miss is recorded, and the target then fails with signoff's status.
crossings: all layout ## each block's shortest bench at the crossings of the ranges, outside CI
	$(SIGNOFF) run crossings/crossings.toml -j 2; status=$$?; \
	$(PYTHON) crossings/table.py || status=1; \
	exit $$status

pending: ## print the rows and parts still open (signoff/pending)
	@grep -vE '^\s*(#|$$)' signoff/pending

clean: ## remove build/
	rm -rf build
