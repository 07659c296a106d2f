ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
VENV := build/venv
PYTHON := $(VENV)/bin/python
BASE_PYTHON := $(or $(PYTHON_EXE),python3)
CORNERS := tt_27 ss_27 ff_27 ss_125 ff_-40 ss_-40
TABLES := $(CORNERS:%=build/gmid/%.npz)
PLOTS := doc/figures/gmid_id_w.png doc/figures/gmid_ft.png doc/figures/gmid_gain.png

.PHONY: all venv netlist layout tables plots figures signoff test clean

all: venv netlist layout tables plots

# PYTHON ENVIRONMENT
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	test -x $(PYTHON) || $(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# SCHEMATIC NETLISTS
# xschem exits 0 on a missing symbol but writes 'IS MISSING', so the netlist is checked.
netlist: build/netlist/ctle_core.spice

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	mkdir -p "$(HOME)/.xschem" build/netlist
	xschem -q -x -n -s --rcfile xschem/xschemrc \
		--tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	grep -q '^\.subckt $* ' $@
	! grep -q 'IS MISSING' $@

# LAYOUT
layout: build/layout/ctle_core.gds

build/layout/ctle_core.gds: layout/ctle_core.tcl layout/draw.tcl layout/sizing.tcl \
		build/netlist/ctle_core.spice sizing/ctle.json
	rm -rf build/layout/mag $@
	mkdir -p build/layout
	CTLE_NETLIST=build/netlist/ctle_core.spice CTLE_SIZING=sizing/ctle.json CTLE_OUT=build/layout \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/ctle_core.tcl </dev/null \
		> build/layout/ctle_core.log 2>&1 || { tail -20 build/layout/ctle_core.log; exit 1; }
	grep 'Magic DRC count' build/layout/ctle_core.log
	test -s $@

# GM/ID TABLES
# One ngspice run per corner, as many at once as there are cores.
tables: $(TABLES)

$(TABLES) &: lode_sizer/gmid.py lode_sizer/raw.py lode_sizer/spice.py | $(VENV)/.installed
	$(VENV)/bin/lode-sizer tables --out build/gmid --pdk $(PDK) $(CORNERS:%=--corner %)

# GM/ID PLOTS
# Committed with this rule as their generator. A redraw from the same table is byte-identical.
plots: $(PLOTS)

$(PLOTS) &: build/gmid/tt_27.npz lode_sizer/plots.py | $(VENV)/.installed
	$(VENV)/bin/lode-sizer plots --table build/gmid/tt_27.npz --out doc/figures

# FIGURES
# Pictures of the layouts for the design notes, committed with this rule as their generator.
figures: doc/figures/ctle_core_layout.png

doc/figures/%_layout.png: build/layout/%.gds layout/render_png.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/render_png.py

# SIGN-OFF
signoff: all
	signoff run signoff/ctle.toml

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ctle.toml

clean:
	rm -rf build
