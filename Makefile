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

.PHONY: all netlists layout layout_png sim signoff test crossings wake long_frame sensitivity datasheet model model_params model_records logic flow frame_source quiescent demod_records vref_records late_ref clamp_rail clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: design/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

layout: build/layout/rectifier.mag

# Magic writes the generated kit cells beside the top cell, into its working folder. The
# folder is built aside and moved in whole, and only when the script is newer, so a run
# that another target started meanwhile never reads it half written.
build/layout/rectifier.mag: layout/rectifier.tcl
	@mkdir -p build
	@set -e; new=$$(mktemp -d build/layout.XXXXXX); \
	(cd $$new && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    ../../layout/rectifier.tcl > magic.log 2>&1 < /dev/null) || { echo "magic failed, see $$new/magic.log"; exit 1; }; \
	test -s $$new/rectifier.mag || { echo "no layout, see $$new/magic.log"; exit 1; }; \
	rm -rf build/layout && mv $$new build/layout

# the GDS that signoff extract writes, after it has matched the layout
layout_png: netlists layout
	signoff extract $(CONFIG) rectifier
	$(PYTHON_EXE) layout/rectifier_png.py build/extracted/rectifier.gds doc/rectifier_layout.png

sim: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists layout
	signoff run $(CONFIG)

# one run of each block's shortest bench at each crossing, recorded in doc/crossings.rst
crossings: netlists layout
	@for bench in $(CROSSING_BENCHES); do \
	    samples=0; [ $$bench = knee ] && samples=20; [ $$bench = hyst ] && samples=40; \
	    signoff sim records/records.toml $$bench $(JOBS) --corner $(CROSSINGS) --samples $$samples \
	        --out build/crossings/$$bench > build/crossings.$$bench.log 2>&1 \
	        || echo "$$bench: signoff sim failed, see build/crossings.$$bench.log"; \
	done
	python3 records/report.py build/crossings $(CROSSINGS) $(CROSSING_BENCHES) > doc/crossings.rst

# the whole front end from an empty store at -8 dBm, 1 and 5 uA on vreg, at each corner
wake: netlists layout
	signoff sim records/records.toml wake $(JOBS) --corner tt,ss_cold,ff_hot --out build/wake

# the frontend through a delimiter and 16 data-0 symbols at ss_cold, with the logic
# the datasheet's quiescent currents, with the store held at 1.8 V (below the limiter's knee) at each corner;
# iq runs last, because signoff sim also holds its tt-only row at ff_hot and so ends with a miss
quiescent: netlists layout
	signoff sim records/records.toml mod_supply $(JOBS) --corner tt,ss_cold,ff_hot --at vhold=1.8 --out build/records/mod_supply
	signoff sim $(CONFIG) iq $(JOBS) --corner tt,ss_cold,ff_hot --at vhold=1.8 --out build/records/quiescent

# demod at each corner over the record's powers and depths
demod_records: netlists layout
	signoff sim records/records.toml demod $(JOBS) --corner tt,ss_cold,ff_hot --at pav_dbm=-8,-4,0 --at depth=0.8,0.9,1 --out build/records/demod
	signoff sim records/records.toml demod $(JOBS) --corner tt,ss_cold,ff_hot --at pav_dbm=-11 --at depth=0.9 --out build/records/demod_11dbm

# the supply benches with vref 2% off its 0.70 V
vref_records: netlists layout
	signoff sim $(CONFIG) knee clamp $(JOBS) --corner tt,ss_cold,ff_hot --at vref_v=0.714 --out build/records/vref_high
	signoff sim $(CONFIG) ldo_dc $(JOBS) --corner tt,ss_cold,ff_hot --at vref_v=0.686,0.714 --out build/records/vref_ldo

# clamp's cold window run on for 70 us, until the regulator is in its window
clamp_rail: netlists layout
	signoff sim records/records.toml clamp_rail $(JOBS) --corner tt,ss_cold,ff_hot --at tcold=7e-05 --out build/records/clamp_rail

# start-up from an empty store with the reference arriving after vrec
late_ref: netlists layout
	signoff sim records/records.toml late_ref $(JOBS) --corner tt,ss_cold,ff_hot --out build/records/late_ref

long_frame: netlists layout
	@mkdir -p build/long_frame
	python3 -m measure.frame --symbols 16 > build/long_frame/frame.inc
	sed 's#^\.include bench/frame\.inc$$#.include build/long_frame/frame.inc#' bench/frontend.sp > build/long_frame/frontend.sp
	@grep -q '^\.include build/long_frame/frame\.inc$$' build/long_frame/frontend.sp || { echo "no frame include in bench/frontend.sp"; exit 1; }
	signoff sim records/long_frame.toml long_frame --corner ss_cold --out build/records/long_frame

# rect swept in available power at each corner, then finer near 1.6 V into 10 uA
SENSITIVITY_DBM := -17,-16,-15,-14,-13,-12,-11,-10,-9,-8,-7
SENSITIVITY_EDGE_DBM := -14.75,-14.5,-14.25,-13.75,-13.5,-13.25
sensitivity: netlists layout
	signoff sim $(CONFIG) rect $(JOBS) --corner tt,ss_cold,ff_hot --at pav_dbm=$(SENSITIVITY_DBM) \
	    --out build/records/sensitivity
	signoff sim $(CONFIG) rect $(JOBS) --corner tt,ss_cold,ff_hot --at pav_dbm=$(SENSITIVITY_EDGE_DBM) \
	    --out build/records/sensitivity_edge

# DATASHEET
# Each curve is drawn from a recorded run in build/records, made here when it is missing.
build/records/sensitivity_edge/spec/values.csv:
	$(MAKE) sensitivity

build/records/ldo_loop/spec/values.csv: | netlists
	signoff sim $(CONFIG) ldo_loop --corner tt --out build/records/ldo_loop

build/records/frame/spec/values.csv: | netlists layout
	signoff sim $(CONFIG) frontend --corner tt --at iload=5u --out build/records/frame

build/model_records/wake_trace.txt:
	$(MAKE) model_records

datasheet: build/records/sensitivity_edge/spec/values.csv build/records/ldo_loop/spec/values.csv \
	    build/records/frame/spec/values.csv build/model_records/wake_trace.txt
	python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore matplotlib
	python3 records/datasheet.py build/records doc

# MODEL
MODEL_PARAMS ?= model/revtag_tt.params
MODEL_POWERS := -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0
MODEL_RUN = iverilog -g2012 -DMODEL_PARAMS='"$(MODEL_PARAMS)"' -o build/model_records/run.vvp model/revtag.sv

# the model bench at every corner: parameters from the blocks, model against transistors
model: netlists layout
	signoff sim $(CONFIG) model $(JOBS) --corner tt,ss_cold,ff_hot --out build/model

# the model's typical parameters, from the model bench at tt
model_params: netlists layout
	signoff sim $(CONFIG) model --corner tt --out build/model_params
	sed '1s/.*/# Generated by `make model_params` from the model bench at tt; do not edit./' \
	    build/model_params/spec/model/tt/revtag.params > model/revtag_tt.params

# records on the model: a power sweep through a reader frame, the long command frame and the wake
model_records:
	@rm -rf build/model_records && mkdir -p build/model_records
	@for power in $(MODEL_POWERS); do \
	    $(MODEL_RUN) bench/model/frame.sv -s model_frame -Pmodel_frame.PAV_DBM=$$power -Pmodel_frame.ILOAD=5e-6 \
	    && vvp -n build/model_records/run.vvp > build/model_records/sweep_$$power.txt \
	    && grep -q '^errors = ' build/model_records/sweep_$$power.txt || { echo "model frame at $$power dBm failed"; exit 1; }; \
	done
	@for load in 0.5e-6 5e-6; do \
	    $(MODEL_RUN) bench/model/frame.sv -s model_frame -Pmodel_frame.SYMBOLS=16 -Pmodel_frame.ILOAD=$$load \
	    && vvp -n build/model_records/run.vvp > build/model_records/long_frame_$$load.txt \
	    && grep -q '^errors = ' build/model_records/long_frame_$$load.txt || { echo "long frame at $$load A failed"; exit 1; }; \
	done
	$(MODEL_RUN) bench/model/point.sv -s model_point -Pmodel_point.ILOAD=1e-6 -Pmodel_point.STOP_US=200
	vvp -n build/model_records/run.vvp +trace=build/model_records/wake_trace.txt > build/model_records/wake.txt
	@grep -q '^model_wake_us = ' build/model_records/wake.txt || { echo "model wake failed"; exit 1; }
	@grep -H '' build/model_records/*.txt | grep ' = '

# LOGIC
# lint of rtl/ and the logic testbench around the model, in build/logic/
logic:
	SIGNOFF_DIR=build/logic tclsh bench/logic/logic_bench.tcl
	@grep -qx 'failures = 0' build/logic/sim.log && grep -qx 'unknowns = 0' build/logic/sim.log \
	    || { echo "logic bench: failed checks or unknown outputs, see build/logic/sim.log"; exit 1; }

# the logic through the stock OpenROAD flow into build/flow: slack at the slow and fast corners, routing violations
flow:
	tclsh flow/run.tcl

# the whole front end through the reader frame, tx from a source in place of the logic
frame_source: netlists layout
	signoff sim records/records.toml frontend_source --corner $(CORNER) --at iload=5u --out build/frame_source

test:
	python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore numpy pytest
	python3 -m pytest -q tests

clean:
	rm -rf build
