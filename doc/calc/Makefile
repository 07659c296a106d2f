RUN ?= ../../build/calc
PYTHON ?= ../../build/venv/bin/python
DECKS := nfet_density pair_op mirror passives shunt

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set)
endif

.PHONY: all sweep gmid-benchmark size-benchmark sizing-model bias

all: $(DECKS:%=$(RUN)/%/ngspice.out)

# ONE FOLDER AND ONE THREAD PER DECK
# The kit's spinit settings are repeated here, because without ngbehavior=hsa
# ngspice bins a multi-finger device by its total width and not per finger.
$(RUN)/%/ngspice.out: %.sp Makefile
	mkdir -p $(@D)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(@D)/.spiceinit
	cd $(@D) && ngspice -b $(abspath $<) > ngspice.out 2> ngspice.err
	! grep -i error $(@D)/ngspice.err
	grep '^[a-z][a-z0-9_]* *= ' $@

# SIZING SWEEP
# Variants of the core's sizes at schematic level over the corners and crossings,
# one ngspice run per variant and corner, each in its own folder.
sweep: sweep.py
	mkdir -p $(RUN)
	python3 sweep.py --out $(RUN)/sweep > $(RUN)/sweep.txt
	cat $(RUN)/sweep.txt

# TABLE BENCHMARK
# The tt_27 table as the tool sweeps it in one deck, against one ngspice run per length
# and VSB. Both run in sequence with one thread, so nothing else should run meanwhile.
gmid-benchmark: gmid_benchmark.py
	$(MAKE) -C ../.. venv
	mkdir -p $(RUN)
	$(PYTHON) gmid_benchmark.py --out $(RUN)/gmid_benchmark > $(RUN)/gmid_benchmark.txt
	cat $(RUN)/gmid_benchmark.txt

# SIZING BENCHMARK
# `lode-sizer size ctle` of the commit OLD against this checkout's last commit, alternating,
# on one core. Nothing else should run meanwhile.
OLD ?= 47e7ea4
size-benchmark: size_benchmark.py
	$(MAKE) -C ../.. venv tables passives
	mkdir -p $(RUN)
	$(PYTHON) size_benchmark.py --old $(OLD) --out $(RUN)/size_benchmark > $(RUN)/size_benchmark.txt
	cat $(RUN)/size_benchmark.txt

# SIZING MODEL AT THE HAND SIZES
# The tool's model of the core at tt, evaluated at the sizes of the hand calculation.
sizing-model: sizing_model.py
	$(MAKE) -C ../.. tables passives
	$(PYTHON) sizing_model.py

# BIAS OPERATING POINT
# The top cell's schematic at VC = VG = VDD/2 over three corners and the hot, low-R case.
bias: bias.py sweep.py
	$(MAKE) -C ../.. netlist
	mkdir -p $(RUN)
	python3 bias.py --netlist ../../build/netlist/ctle.spice --out $(RUN)/bias > $(RUN)/bias.txt
	cat $(RUN)/bias.txt
