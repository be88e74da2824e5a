CONFIG   := signoff/revtag.toml
CELLS    := rectifier limiter bias ldo envdet comp modulator
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCH    ?= frontend
CORNER   ?= tt
CROSSINGS := ss_hot,ss_high_supply,ff_low_supply,ff_cold,tt_cold,tt_hot,ss_passives_low,ff_passives_high
CROSSING_BENCHES := rect stress clamp knee ldo_dc ldo_loop limiter_loop startup onset hyst
# cores for the records' runs (signoff's -j); empty uses signoff's default
J ?=
JOBS := $(if $(J),-j $(J))

.PHONY: all netlists layout layout_png sim signoff test crossings wake clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: design/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Magic writes the generated kit cells beside the top cell, into its working folder
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    ../../layout/rectifier.tcl > magic.log 2>&1 < /dev/null
	@test -s build/layout/rectifier.mag || { echo "no layout, see build/layout/magic.log"; exit 1; }

# the GDS that signoff extract writes, after it has matched the layout
layout_png: netlists layout
	signoff extract $(CONFIG) rectifier
	$(PYTHON_EXE) layout/rectifier_png.py build/extracted/rectifier.gds doc/rectifier_layout.png

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists
	signoff run $(CONFIG)

# one run of each block's shortest bench at each crossing, recorded in doc/crossings.rst
crossings: netlists
	@for bench in $(CROSSING_BENCHES); do \
	    samples=0; [ $$bench = knee ] && samples=20; [ $$bench = hyst ] && samples=40; \
	    signoff sim records/records.toml $$bench $(JOBS) --corner $(CROSSINGS) --samples $$samples \
	        --out build/crossings/$$bench > build/crossings.$$bench.log 2>&1 \
	        || echo "$$bench: signoff sim failed, see build/crossings.$$bench.log"; \
	done
	python3 records/report.py build/crossings $(CROSSINGS) $(CROSSING_BENCHES) > doc/crossings.rst

# the whole front end from an empty store at -8 dBm, 1 uA on vreg, at each corner
wake: netlists
	signoff sim records/records.toml wake $(JOBS) --corner tt,ss_cold,ff_hot --out build/wake

test:
	python3 -m pytest -q tests

clean:
	rm -rf build
