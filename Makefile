# finebias-lna build and sign-off

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/finebias_lna.toml
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home

CELLS := lna_core lna_load trim_dac strongarm_latch rf_esd
SCHEMATICS := $(CELLS:%=xschem/%.sch)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
TYPICAL_BENCHES := nx_sweep sp sp_5g2 noise noise_5g2 op startup band_switch model

.DEFAULT_GOAL := help
BENCH ?= sp
CORNER ?= tt

.PHONY: help bench setup all schematics netlists rtl test signoff typical nx-plot logic layout floorplan layout-plot plots crossings flow model-sweep model-corners inductor-q two-tone power-order startup-package input-limit-package input-limit route-inductance ground-sweep datasheet-tables pending clean

help: ## list the targets
	@awk -F':[^#]*## ' '/^[a-zA-Z][a-zA-Z_-]*:.*## / {printf "  %-14s %s\n", $$1, $$2}' $(MAKEFILE_LIST)

all: netlists rtl ## netlist every schematic and compile the SAR for d_cosim

bench: all layout ## one bench at one corner, for example make bench BENCH=sp CORNER=slow_hot
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Packages of a fresh machine: Debian's for the build, PyPI's for what the scripts import
setup: ## install the Python packages and check for the tools and the kit
	@missing=""; for tool in make patch; do command -v $$tool >/dev/null 2>&1 || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; fi
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy scikit-rf matplotlib pytest klayout
	@for tool in ngspice xschem iverilog vvp yosys openroad magic $(SIGNOFF); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "missing kit: $(PDK_ROOT)/ihp-sg13g2" >&2; exit 1; }
	@test -d $(FLOW_HOME)/platforms/ihp-sg13g2 || { echo "missing OpenROAD flow: $(FLOW_HOME)" >&2; exit 1; }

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
# The cells' own configurations run on two cores beside the whole IP, which takes all eight so that
# none stands idle once the cells are done
CELL_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
test: all layout ## pytest, then the whole sign-off of every configuration (what CI runs)
	$(PYTHON) -m pytest -q tests
	@mkdir -p build
	@status=0; \
	$(SIGNOFF) run $(CONFIG) -j 8 > build/signoff_finebias_lna.log 2>&1 & whole=$$!; \
	for config in $(CELL_CONFIGS); do $(SIGNOFF) run $$config -j 2 || status=1; done; \
	wait $$whole || status=1; cat build/signoff_finebias_lna.log; exit $$status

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

# Drawn cells: each has a Magic script layout/CELL.tcl over the kit's PCells, sharing layout/draw.tcl
DRAWN := $(patsubst layout/%.tcl,%,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))
MERGED := trim_dac lna_load
layout: $(DRAWN:%=build/gds/%.gds) build/esd/rf_esd.spice $(MERGED:%=build/merged/%.spice) ## every drawn cell's GDS from its Magic script and the schematic's device sizes

# Kit cells that a script draws beside the netlist's devices and the 1 um ties, as NAME=PCELL:key=value,...
PCELLS_rf_esd ?= pad=bondpad:stack=nil

# Device sizes come from the schematic's netlist; Magic runs in a folder of the cell's own so no stale .mag is loaded
build/gds/%.gds: build/xschem/%.spice layout/%.tcl layout/draw.tcl layout/pcells.py
	@mkdir -p build/gds
	rm -rf build/layout/$* $@
	$(PYTHON) layout/pcells.py $< build/layout/$*/cells $(foreach cell,$(PCELLS_$*),--cell $(cell))
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl \
	  $(CURDIR)/$< cells $(CURDIR)/$@ < /dev/null > magic.log 2>&1
	@if grep -q '^Error\|^invalid command' build/layout/$*/magic.log || [ ! -s $@ ]; then \
	  tail -20 build/layout/$*/magic.log >&2; rm -f $@; exit 1; fi

# Magic cannot extract the kit's ESD diodes, so rf_esd's extracted netlist is our own, made from its GDS
build/esd/rf_esd.spice: build/gds/rf_esd.gds build/xschem/rf_esd.spice layout/rf_esd_netlist.py
	$(PYTHON) layout/rf_esd_netlist.py $< build/xschem/rf_esd.spice $@ --magicrc $(MAGICRC)

# The whole IP simulates the drawn DAC's units and the band switch's fingers merged into m= devices,
# every parasitic kept
build/merged/%.spice: build/gds/%.gds build/xschem/%.spice layout/merge_units.py layout/extract.toml
	$(SIGNOFF) extract layout/extract.toml $*
	$(PYTHON) layout/merge_units.py build/extracted/$*.spice $@

# Floorplan of the five cells and the SAR macro, with the routes the top level estimates
floorplan: layout ## doc/floorplan.png and each cell's area, from the GDS files and the flow's routed SAR (make flow first)
	$(PYTHON) layout/floorplan.py doc/floorplan.png

# Picture of the layout for the documentation
layout-plot: build/gds/lna_core.gds ## doc/lna_core_layout.png from the GDS
	$(PYTHON) layout/plot.py $< doc/lna_core_layout.png

# Datasheet plots from the extracted core: sp and noise sweeps at three corners, the start-up waves at tt.
# The start-up deck is benches/startup.sp with a wrdata line put in before its .endc.
plots: all layout ## doc/datasheet_*.png from the sp and noise runs in both bands and the start-up run, on transistors
	@mkdir -p build/records
	awk '/^\.endc/ { print "set wr_singlescale"; print "set wr_vecnames"; \
	  print "wrdata startup_wave.txt core code v(enable) v(done) v(vdd_logic)" } { print }' \
	  benches/startup.sp > build/records/startup_plot.sp
	@grep -q '^wrdata startup_wave.txt' build/records/startup_plot.sp || \
	  { echo "no .endc in benches/startup.sp for the wrdata line" >&2; exit 1; }
	$(SIGNOFF) sim $(CONFIG) sp --corner tt,slow_hot,fast_cold --out build/records/sp -j 3
	$(SIGNOFF) sim $(CONFIG) sp_5g2 --corner tt,slow_hot,fast_cold --out build/records/sp_5g2 -j 3
	$(SIGNOFF) sim records/plots.toml noise_sweep --corner tt,slow_hot,fast_cold --out build/records/noise_sweep -j 3
	$(SIGNOFF) sim records/plots.toml noise_sweep_5g2 --corner tt,slow_hot,fast_cold --out build/records/noise_sweep_5g2 -j 3
	$(SIGNOFF) sim records/plots.toml startup_plot --corner tt --samples 0 --out build/records/startup_plot
	$(PYTHON) -m finebias.datasheet_plots --corners tt,slow_hot,fast_cold \
	  --sp-runs build/records/sp/spec/sp --noise-runs build/records/noise_sweep/spec/noise_sweep \
	  --sp-5g2-runs build/records/sp_5g2/spec/sp_5g2 --noise-5g2-runs build/records/noise_sweep_5g2/spec/noise_sweep_5g2 \
	  --startup-run build/records/startup_plot/spec/startup_plot/tt --startup-corner tt \
	  --sparams-png doc/datasheet_sparams.png --nf-png doc/datasheet_nf.png --startup-png doc/datasheet_startup.png

# Crossings of the ranges, run outside CI. The table is written even when a row misses,
# so that the miss is recorded, and the target then fails with signoff's status.
crossings: all layout ## each block's shortest bench at the crossings of the ranges, outside CI
	$(SIGNOFF) run crossings/crossings.toml -j 2; status=$$?; \
	$(PYTHON) crossings/table.py || status=1; \
	exit $$status

# Trim SAR on the stock OpenROAD flow, run from an empty build/flow
flow: ## trim_sar through the stock OpenROAD flow, then its slack and route violations
	bash flow/run_flow.sh

# Records too long for CI. Each table is written even when a run fails, so that the failure is
# recorded, and the target then fails.
RECORDS := records/records.toml

model-sweep: all layout ## the model's NF, gain and IIP3 over supply and temperature at tt, into doc/records
	$(SIGNOFF) sim $(RECORDS) model_sweep --corner tt --at vdd=2.4,2.55,2.7 --at temp=-40,27,105 \
	  -j 2 --out build/records/model_sweep; \
	$(PYTHON) -m finebias.records sweep build/records/model_sweep doc/records/model_sweep.csv \
	  --plot doc/model_sweep.png

model-corners: all layout ## the whole model at the five corners, with the trim distribution, into doc/records
	$(SIGNOFF) sim $(CONFIG) model -j 3 --out build/records/model_corners; \
	$(PYTHON) -m finebias.records corners build/records/model_corners doc/records/model_corners.csv \
	  --plot doc/trim_distribution.png

# The table is written even when a corner's run fails, and the target then fails
inductor-q: all layout ## the model's NF and S21 in both bands against inductor Q 8 to 15 at three corners, into doc/records
	$(SIGNOFF) sim $(RECORDS) inductor_q --corner tt,slow_hot,fast_cold -j 2 --out build/records/inductor_q; \
	status=$$?; \
	$(PYTHON) -m finebias.model_bench --q-table build/records/inductor_q doc/records/inductor_q.csv \
	  --plot doc/inductor_q.png || status=1; \
	exit $$status

two-tone: all layout ## two-tone IIP3 of the whole LNA beside the model's, 5.9 GHz at tt and fast_cold, 5.2 GHz at fast_cold, into doc/records
	@status=0; \
	$(SIGNOFF) sim $(RECORDS) two_tone --corner tt,fast_cold -j 2 --out build/records/two_tone || status=1; \
	$(SIGNOFF) sim $(RECORDS) two_tone_5g2 --corner fast_cold --out build/records/two_tone_5g2 || status=1; \
	$(PYTHON) -m finebias.records two_tone build/records/two_tone doc/records/two_tone.csv || status=1; \
	$(PYTHON) -m finebias.records two_tone build/records/two_tone_5g2 doc/records/two_tone_5g2.csv \
	  --bench two_tone_5g2 || status=1; \
	exit $$status

# Power-up and trim in the package, no tone
startup-package: all layout ## power-up and trim in the package at fast_cold and slow_hot, with the bounce, into doc/records
	@status=0; \
	$(SIGNOFF) sim $(RECORDS) startup_package --corner fast_cold,slow_hot --samples 0 -j 2 \
	  --out build/records/startup_package || status=1; \
	$(PYTHON) -m finebias.records startup_package build/records/startup_package doc/records/startup_package.csv || status=1; \
	exit $$status

# Power-up with one rail late by 1 us, each way, with enable 0.52 us after the later rail
power-order: all layout ## start-up with vdd_logic up 1 us before vcc and the other way round, into doc/records
	@status=0; \
	$(SIGNOFF) sim $(RECORDS) power_order --corner tt,slow_cold,fast_cold --at vcc_up=2.1u -j 3 \
	  --out build/records/power_order/vcc_late || status=1; \
	$(SIGNOFF) sim $(RECORDS) power_order --corner tt,slow_cold,fast_cold --at logic_up=2.1u -j 3 \
	  --out build/records/power_order/logic_late || status=1; \
	$(PYTHON) -m finebias.records power_order build/records/power_order doc/records/power_order.csv || status=1; \
	exit $$status

# The stepped tone at the five corners at 2.7 V and at the slow ones at 2.4 V, then the lowest of
# them again with the tone ramped over 20 ns. The folder is emptied first so that no ramped run of an
# earlier worst corner is read.
INPUT_LIMIT := build/records/input_limit
# more signoff sim options, for example --schematic
INPUT_LIMIT_OPTIONS ?=

input-limit-package: all layout ## the input limit in the package at fast_cold and 2.7 V, into doc/records
	rm -rf $(INPUT_LIMIT)/package
	@status=0; \
	$(SIGNOFF) sim $(RECORDS) input_limit_package --corner fast_cold --at vdd=2.7 --at ramp_ns=0 \
	  $(INPUT_LIMIT_OPTIONS) --out $(INPUT_LIMIT)/package || status=1; \
	$(PYTHON) -m finebias.input_limit package doc/records/input_limit_package.csv $(INPUT_LIMIT)/package || status=1; \
	exit $$status

input-limit: all layout ## largest 5.9 GHz tone with every HBT at 1.5 V or less, by corner and supply, into doc/records
	rm -rf $(INPUT_LIMIT)
	@status=0; \
	$(SIGNOFF) sim $(RECORDS) input_limit --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --at vdd=2.7 \
	  --at ramp_ns=0 -j 2 $(INPUT_LIMIT_OPTIONS) --out $(INPUT_LIMIT)/high || status=1; \
	$(SIGNOFF) sim $(RECORDS) input_limit --corner slow_cold,slow_hot --at vdd=2.4 --at ramp_ns=0 \
	  -j 2 $(INPUT_LIMIT_OPTIONS) --out $(INPUT_LIMIT)/low || status=1; \
	worst=$$($(PYTHON) -m finebias.input_limit worst $(INPUT_LIMIT)/high $(INPUT_LIMIT)/low) && \
	  { $(SIGNOFF) sim $(RECORDS) input_limit --corner $${worst% *} --at vdd=$${worst#* } --at ramp_ns=20 \
	  $(INPUT_LIMIT_OPTIONS) --out $(INPUT_LIMIT)/ramped || status=1; }; \
	$(PYTHON) -m finebias.input_limit table doc/records/input_limit.csv --stepped $(INPUT_LIMIT)/high \
	  $(INPUT_LIMIT)/low --ramped $(INPUT_LIMIT)/ramped || status=1; \
	exit $$status

route-inductance: all layout ## the RF rows with the emitter routes at half and 1.5 times their estimate, into doc/records
	$(SIGNOFF) sim $(RECORDS) route_inductance --corner slow_hot,fast_cold -j 2 --out build/records/route_inductance; \
	$(PYTHON) -m finebias.records route build/records/route_inductance doc/records/route_inductance.csv

# Every ground downbond's inductance swept at the two corners where K and mu are least
GROUND_STEPS := 0,0.05n,0.1n,0.15n,0.2n,0.25n,0.3n,0.35n,0.4n,0.45n,0.5n,0.55n,0.6n,0.65n,0.7n,0.75n,0.8n,0.85n,0.9n,0.95n,1n

ground-sweep: all layout ## the largest ground-wire inductance with K and mu above 1, into doc/records
	rm -rf build/records/ground_sweep
	$(SIGNOFF) sim $(CONFIG) package --corner fast_cold,slow_hot --at lgnd=$(GROUND_STEPS) \
	  -j 4 --out build/records/ground_sweep; \
	$(PYTHON) -m finebias.ground_sweep build/records/ground_sweep doc/records/ground_inductance.csv

# Tables of the datasheet, from the last whole sign-off run and the records
datasheet-tables: ## doc/datasheet_*.inc from build/signoff/finebias_lna and doc/records
	$(PYTHON) -m finebias.datasheet_tables build/signoff/finebias_lna

pending: ## print the rows and parts still open (signoff/pending)
	@grep -vE '^\s*(#|$$)' signoff/pending

clean: ## remove build/
	rm -rf build
