# cunning-pair build: netlists, logic library, benches and tests

SHELL := /bin/bash
XSCHEMRC := cells/xschemrc
CONFIG := signoff/cunning_pair.toml

LEAVES := bias ota1 ota2 integ1 dacunit integ2 comparator qslice quantizer ladder clkgen
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlists logic layout layout-png sine dc-extra solver test logic-check model-sweep plots ota-plot dc-plot clean

all: netlists logic

netlists: $(NETLISTS)

# xschem exits 1 now and then without a .xschem folder in HOME
build/%.spice: cells/%.sch | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build -N $*.spice $<
	@test -s $@

build:
	mkdir -p build

LOGIC_SOURCES := $(wildcard rtl/*.sv)

logic: build/logic/cunning_pair_logic.so

# vlnggen names its library after a .v source, so a .sv build leaves a bare .so
build/logic/cunning_pair_logic.so: $(LOGIC_SOURCES) | build
	rm -rf build/logic && mkdir -p build/logic
	cd build/logic && ngspice -b vlnggen -- -Wall --top-module cunning_pair_logic $(abspath $(LOGIC_SOURCES))
	mv build/logic/.so $@
	@test -s $@

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/integ1.gds

# Magic leaves a failed script with status 0, so the GDS is removed first and
# must be there afterwards
build/layout/integ1.gds: layout/integ1.tcl | build
	rm -rf build/layout
	$(MAGIC) layout/integ1.tcl < /dev/null > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@test -s $@ || { cat build/layout.log; exit 1; }

layout-png: doc/integ1_layout.png

doc/integ1_layout.png: build/layout/integ1.gds layout/integ1_png.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/integ1_png.py

sine: all
	signoff sim $(CONFIG) sine_record --corner tt

# the dc runs that signoff run leaves out (signoff/pending): the agreement
# row's levels -0.5, 0 and +0.5 V at every corner and the offset samples
dc-extra: all
	signoff sim $(CONFIG) dc_extra --corner tt --samples 0 --at vin=-0.5,0.0,0.5
	signoff sim $(CONFIG) dc_extra --corner ss --samples 0 --at vin=-0.5,0.0,0.5
	signoff sim $(CONFIG) dc_extra --corner ff --samples 0 --at vin=-0.5,0.0,0.5
	signoff sim $(CONFIG) dc_extra --corner tt --samples 2 --at vin=0.0

# decisions off Q(v) at the whole-circuit solver settings and at a tight
# reference, with the CPU time of each run
solver: all
	signoff sim $(CONFIG) loop --corner tt
	signoff sim $(CONFIG) loop_reference --corner tt

# loop gain of both OTAs at tt, from the ota decks run through signoff
OTA_RUNS := build/signoff/cunning_pair.sim

ota-plot: netlists
	signoff sim $(CONFIG) ota1 --corner tt
	signoff sim $(CONFIG) ota2 --corner tt
	tclsh scripts/ota_plot.tcl $(OTA_RUNS).ota1/spec/ota1/tt/loop_gain.txt \
		$(OTA_RUNS).ota2/spec/ota2/tt/loop_gain.txt doc/ota-loop-gain.png

test:
	tclsh tests/run.tcl

# model sweep and plots from the parameters of the typical model bench run,
# written to doc/ and committed
MODEL_PARAMETERS := model/parameters_tt.txt

model-sweep: doc/model-sweep.txt

doc/model-sweep.txt: $(MODEL_PARAMETERS) model/cunning_pair_model.sv rtl/logic_core.sv scripts/model_sweep.tcl
	tclsh scripts/model_sweep.tcl $(MODEL_PARAMETERS) $@

plots: doc/model-spectrum.png doc/model-sndr.png

doc/model-spectrum.png doc/model-sndr.png &: doc/model-sweep.txt scripts/model_plots.tcl
	tclsh scripts/model_plots.tcl $(MODEL_PARAMETERS) doc/model-sweep.txt doc

# DC transfer of the transistors and the model, from the table of the dc runs
dc-plot: doc/dc-transfer.png

doc/dc-transfer.png: doc/dc-transfer.txt scripts/dc_transfer_plot.tcl
	tclsh scripts/dc_transfer_plot.tcl doc/dc-transfer.txt $@ build/dc-plot

# the logic bench as a test of its own, for the planted logic fault
logic-check:
	tclsh scripts/logic_bench.tcl check

clean:
	rm -rf build
