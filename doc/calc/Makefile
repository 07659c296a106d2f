RUN ?= ../../build/calc
DECKS := nfet_density pair_op mirror passives shunt

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set)
endif

.PHONY: all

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
