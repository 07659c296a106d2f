ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
VENV := build/venv
PYTHON := $(VENV)/bin/python
# Run as a module from the root, so that a copy of the project runs its own package
# and not the one the editable install points at.
LODE := $(PYTHON) -m lode_sizer
BASE_PYTHON := $(or $(PYTHON_EXE),python3)
CORNERS := tt_27 ss_27 ff_27 ss_125 ff_-40 ss_-40
TABLES := $(CORNERS:%=build/gmid/%.npz)
PLOTS := doc/figures/gmid_id_w.png doc/figures/gmid_ft.png doc/figures/gmid_gain.png

.PHONY: all venv netlist bodies layout tables passives size check plots figures ac-curves crossings signoff test clean FORCE

all: venv tables passives size netlist bodies layout plots
	@echo "make: built"
	@echo "  build/venv      Python environment, with the command build/venv/bin/lode-sizer"
	@echo "  build/gmid      gm/ID tables of $(CORNERS) and passives.json"
	@echo "  sizing/         sizing record, report and plot of ctle_core, and its sizes in xschem/ctle_core.sch"
	@echo "                  (rewritten only where a size or prediction changed)"
	@echo "  build/netlist   $(notdir $(NETLISTS))"
	@echo "  build/bench     $(notdir $(BODIES)), the bench bodies drawn in xschem"
	@echo "  build/layout    $(notdir $(LAYOUTS))"
	@echo "  doc/figures     $(notdir $(PLOTS))"

# PYTHON ENVIRONMENT
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	test -x $(PYTHON) || $(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# SCHEMATIC NETLISTS
# xschem exits 0 on a missing symbol but writes 'IS MISSING', so the netlist is checked.
# A hierarchical cell's netlist holds its own subcircuit first and, below it, the
# subcircuits of the cells it uses, listed in SUBCELLS_<cell>: build/netlist/ctle.spice
# is the whole equalizer in one file.
NETLISTS := build/netlist/ctle_core.spice build/netlist/ctle_bias.spice build/netlist/ctle.spice
netlist: $(NETLISTS)

SUBCELLS_ctle := ctle_core ctle_bias
build/netlist/ctle.spice: $(foreach cell,$(SUBCELLS_ctle),xschem/$(cell).sch xschem/$(cell).sym)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	mkdir -p "$(HOME)/.xschem" build/netlist
	xschem -q -x -n -s --rcfile xschem/xschemrc \
		--tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	for cell in $* $(SUBCELLS_$*); do grep -q "^\.subckt $$cell " $@ || \
		{ echo "$@ has no subcircuit $$cell"; exit 1; }; done
	! grep -q 'IS MISSING' $@

# BENCH BODIES
# Each bench body is a testbench schematic, xschem/tb_ctle_NAME.sch, holding the top cell's
# symbol, its sources and loads, and its measurement as a code block. xschem netlists the
# cells under test below the bench; sign-off supplies those, so the include keeps the bench
# alone, up to xschem's closing comment "**.ends". The wrappers in benches/ include it.
BENCHES := op pd wake ac cmrr noise large
BODIES := $(BENCHES:%=build/bench/tb_ctle_%.spice)
bodies: $(BODIES)

build/bench/tb_%.spice: xschem/tb_%.sch xschem/ctle.sym xschem/xschemrc
	mkdir -p "$(HOME)/.xschem" build/bench/whole
	xschem -q -x -n -s --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/bench/whole $<
	! grep -q 'IS MISSING' build/bench/whole/tb_$*.spice
	grep -q '^\*\*\.ends' build/bench/whole/tb_$*.spice || { echo "$< netlisted without **.ends"; exit 1; }
	sed '/^\*\*\.ends/q' build/bench/whole/tb_$*.spice > $@.part
	! grep -Eiq '^\.(subckt|end|lib|include)( |$$)' $@.part || { echo "$@ holds a cell, model or .end"; exit 1; }
	mv $@.part $@

# LAYOUT
# Each generator keeps its kit cells in its own folder under build/layout.
LAYOUTS := build/layout/ctle_core.gds build/layout/ctle_bias.gds build/layout/ctle.gds
layout: $(LAYOUTS)

build/layout/ctle_core.gds: layout/ctle_core.tcl layout/draw.tcl layout/sizing.tcl layout/netlist.tcl \
		build/netlist/ctle_core.spice sizing/ctle.json
	rm -rf build/layout/mag $@
	mkdir -p build/layout
	CTLE_NETLIST=build/netlist/ctle_core.spice CTLE_SIZING=sizing/ctle.json CTLE_OUT=build/layout \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/ctle_core.tcl </dev/null \
		> build/layout/ctle_core.log 2>&1 || { tail -20 build/layout/ctle_core.log; exit 1; }
	grep 'Magic DRC count' build/layout/ctle_core.log
	test -s $@

build/layout/ctle_bias.gds: layout/ctle_bias.tcl layout/draw.tcl layout/netlist.tcl \
		build/netlist/ctle_bias.spice
	rm -rf build/layout/mag_ctle_bias $@
	mkdir -p build/layout
	CTLE_NETLIST=build/netlist/ctle_bias.spice CTLE_OUT=build/layout \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/ctle_bias.tcl </dev/null \
		> build/layout/ctle_bias.log 2>&1 || { tail -20 build/layout/ctle_bias.log; exit 1; }
	grep 'Magic DRC count' build/layout/ctle_bias.log
	test -s $@

# The top cell places the core and bias as their GDS files give them.
build/layout/ctle.gds: layout/ctle.tcl layout/draw.tcl build/layout/ctle_core.gds build/layout/ctle_bias.gds
	rm -rf build/layout/mag_ctle $@
	CTLE_CORE=build/layout/ctle_core.gds CTLE_BIAS=build/layout/ctle_bias.gds CTLE_OUT=build/layout \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/ctle.tcl </dev/null \
		> build/layout/ctle.log 2>&1 || { tail -20 build/layout/ctle.log; exit 1; }
	grep 'Magic DRC count' build/layout/ctle.log
	test -s $@

# GM/ID TABLES
# One ngspice run per corner, as many at once as there are cores.
tables: $(TABLES)

$(TABLES) &: lode_sizer/gmid.py lode_sizer/raw.py lode_sizer/spice.py lode_sizer/kit.py | $(VENV)/.installed
	$(LODE) tables --out build/gmid --pdk $(PDK) $(CORNERS:%=--corner %)

# RESISTOR AND CAPACITOR
passives: build/gmid/passives.json

build/gmid/passives.json: lode_sizer/passives.py lode_sizer/kit.py | $(VENV)/.installed
	$(LODE) passives --out $@ --pdk $(PDK)

# SIZING
# The core is sized on every run. The tool rewrites the committed record, report, plot and
# schematic sizes only where their bytes change, so an unchanged sizing leaves them, and
# everything made from them, as they are.
size: sizing/ctle.json

sizing/ctle.json sizing/ctle.md sizing/ctle_compression.png xschem/ctle_core.sch &: FORCE | $(TABLES) build/gmid/passives.json
	$(LODE) size ctle --design designs/ctle.toml --tables build/gmid --passives build/gmid/passives.json --pdk $(PDK)

FORCE:

# SIZING CHECK
# ngspice .op, AC and large-signal runs of the netlisted schematic at tt against the record.
# It rewrites the agreement section of sizing/ctle.md.
check: build/netlist/ctle_core.spice sizing/ctle.json
	$(LODE) check ctle --netlist build/netlist/ctle_core.spice --folder build/check/ctle --pdk $(PDK)

# GM/ID PLOTS
# Committed with this rule as their generator. A redraw from the same table is byte-identical.
plots: $(PLOTS)

$(PLOTS) &: build/gmid/tt_27.npz lode_sizer/plots.py | $(VENV)/.installed
	$(LODE) plots --table build/gmid/tt_27.npz --out doc/figures --pdk $(PDK)

# FIGURES
# Pictures of the layouts for the design notes, committed with this rule as their generator.
figures: doc/figures/ctle_core_layout.png doc/figures/ctle_layout.png

doc/figures/%_layout.png: build/layout/%.gds layout/render_png.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/render_png.py

# AC RESPONSE CURVES
# The ac bench's long form (nine VC and five VG settings) on the extracted top cell at tt,
# outside CI, in about a minute. The PNG files are committed with this rule as their generator.
ac-curves: bodies layout
	rm -rf build/ac_long
	signoff sim signoff/ctle_outside.toml ac_long --corner tt --out build/ac_long
	$(PYTHON) doc/calc/ac_curves.py build/ac_long/spec/ac_long/tt doc/figures \
		--note "make ac-curves at $$(git rev-parse --short HEAD): long-form ac bench, extracted ctle, tt"

# CORNER CROSSINGS
# The op, pd and ac short forms on the extracted top cell at the crossings that the
# specification's corners leave out, and wake at sf and fs, -40 C, 1.62 V, outside CI
# (about 15 minutes on one core). Each run prints its figures into build/crossings.
CROSSINGS := ss_cold_lowv_high_rc ff_hot_lowv_low_rc sf fs ss_hot_lowv_low_rc ff_cold_highv_high_rc
CROSSING_RUNS := $(foreach bench,op pd ac,$(CROSSINGS:%=$(bench)/%)) wake/sf_cold_lowv wake/fs_cold_lowv
crossings: bodies layout
	rm -rf build/crossings
	for run in $(CROSSING_RUNS); do \
		mkdir -p build/crossings/$$run; \
		signoff sim signoff/ctle_outside.toml $${run%/*} --corner $${run#*/} --out build/crossings/$$run \
			> build/crossings/$$run.txt 2>&1 || { tail -5 build/crossings/$$run.txt; exit 1; }; \
	done
	grep -h -e '^[a-z]* [a-z_]*:' -e '^row ' build/crossings/*/*.txt

# SIGN-OFF
signoff: all
	signoff run signoff/ctle.toml

# Sign-off runs beside pytest, because its last wake runs leave most cores idle. Its log is
# followed until it ends, so that its verdict is the last line, and either failure fails.
test: all
	$(MAKE) check
	mkdir -p build
	signoff run signoff/ctle.toml > build/signoff.log 2>&1 & signoff_pid=$$!; \
	$(PYTHON) -m pytest -q tests; pytest_status=$$?; \
	tail -n +1 -f --pid=$$signoff_pid build/signoff.log; \
	wait $$signoff_pid; signoff_status=$$?; \
	test $$pytest_status -eq 0 -a $$signoff_status -eq 0

clean:
	rm -rf build
