SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := bias input_stage output_stage threshold_generator comparator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/spad_channel.toml
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
LEAF_DRAWN := $(filter $(LEAVES),$(DRAWN))
BENCH ?= channel
CORNER ?= tt
SAMPLES ?= 0

.PHONY: all netlists layout wire-loads wire-loads-check layout-plot sim signoff measure test stress crossings sweep plots clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@

# each layout script runs in build/layout, where it reads the leaves that it places and
# writes its .mag and .gds
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	@test -s $@

build/layout/spad_channel.gds: $(LEAF_DRAWN:%=build/layout/%.gds)

# the committed plot of the channel's layout, doc/spad_channel_layout.png, from the drawn GDS
layout-plot: build/layout/spad_channel.gds
	python3 layout/plot_layout.py $< doc/spad_channel_layout.png

# the loads of the top cell's wires, from the flat extraction of the drawn top and of the leaves
# (signoff extract writes build/extracted/CELL.spice); netlist/spad_channel.spice is generated
# and committed, and wire-loads-check fails when it is not that of the layout as now drawn
TOP_CONFIG := signoff/spad_channel_top.toml
build/wire_loads.spice: layout netlists netlist/wire_loads.py netlist/spad_channel_drawn.spice
	signoff extract $(TOP_CONFIG) spad_channel $(LEAVES)
	python3 netlist/wire_loads.py build/extracted/spad_channel.spice build/extracted > $@.new
	mv $@.new $@

wire-loads: build/wire_loads.spice
	cp build/wire_loads.spice netlist/spad_channel.spice

wire-loads-check: build/wire_loads.spice
	@diff -u netlist/spad_channel.spice build/wire_loads.spice || \
	  { echo "netlist/spad_channel.spice is not that of the drawn top: run make wire-loads"; exit 1; }

# the nominal channel by default; SAMPLES=30 adds the mismatch samples of the bench's rows
sim: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# every configuration in signoff/ (corners.toml and the locked limits are included by them);
# each runs whole and all of them at once, so that the leaves' single-threaded DRC and the
# channel's simulations share the cores; each log is printed when all are done, and the target
# fails if any verdict is FAIL or ERROR
CONFIGS := $(filter-out signoff/corners.toml signoff/%.limits.toml,$(wildcard signoff/*.toml))
signoff: netlists layout wire-loads-check
	@mkdir -p build/logs
	@for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  ( signoff run $$c > build/logs/$$n.log 2>&1; echo $$? > build/logs/$$n.status ) & \
	done; wait
	@status=0; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "signoff run $$c"; cat build/logs/$$n.log; \
	  test "$$(cat build/logs/$$n.status)" = 0 || status=1; \
	done; exit $$status

# start-up with the comparator offset forced to -3 and +3 sigma and both servo integrators
# preset to either rail, at every corner; too long for CI, so its figures are recorded
STRESS_CORNERS := tt:1.2 ss_hot:1.08 ss_cold:1.08 ff_cold:1.32
stress: netlists layout
	@mkdir -p build/stress
	@set -o pipefail; for cv in $(STRESS_CORNERS); do c=$${cv%%:*}; v=$${cv##*:}; \
	  for offset in -0.014 0.014; do for start in 0 $$v; do \
	    signoff sim $(CONFIG) startup_stress --corner $$c --at offset=$$offset --at servo_start=$$start \
	      | grep '^startup_stress' | tee -a build/stress/settle.txt || exit 1; \
	  done; done; done

# the crossings outside CI: ss with best-case passives, ff with worst-case passives,
# ff at 1.08 V and 125 C
CROSSINGS := ss_bcs ff_wcs ff_low_hot
CROSSING_BENCHES := channel zin bandwidth loops startup codes walk jitter
crossings: netlists layout
	@rm -rf build/crossings; mkdir -p build/crossings
	@for c in $(CROSSINGS); do for b in $(CROSSING_BENCHES); do \
	  out=$$(signoff sim benches/crossings.toml $$b --corner $$c --samples 0 2>&1); \
	  echo "$$out" | grep -E "^($$b|row) " | tee -a build/crossings/rows.txt; \
	  echo "$$out" | grep -q "^$$b $$c: .*=" || { echo "$$b at $$c printed no figures"; exit 1; }; \
	done; done

# the model's long sweeps: the model bench at the four corners, then every code and peak
# current from 0.5 to 20 mA, against channel transients at codes 0, 7 and 15 at tt and ss_hot;
# too long for CI, so the datasheet records its results
SWEEP_CORNERS := tt ss_hot ss_cold ff_cold
CHECKPOINT_CORNERS := tt ss_hot
CHECKPOINT_CODES := 0,7,15
MODEL_RUNS := build/signoff/spad_channel.sim.model/spec/model
sweep: netlists layout
	@python3 -c 'import numpy, scipy' 2>/dev/null || python3 -m pip install --quiet numpy scipy
	@rm -rf build/sweep; mkdir -p build/sweep
	@echo "make sweep at $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with changes')" \
	  > build/sweep/run.txt
	@set -o pipefail; signoff sim $(CONFIG) model --samples 0 | tee build/sweep/model.txt
	@for c in $(SWEEP_CORNERS); do mkdir -p build/sweep/$$c; \
	  cp $(MODEL_RUNS)/$$c/model.json $(MODEL_RUNS)/$$c/response.txt $(MODEL_RUNS)/$$c/noise.txt \
	    build/sweep/$$c/ || exit 1; \
	done
	@# the walk row's limit is for code 0, so codes 7 and 15 miss it and signoff sim's status
	@# is not the sweep's; checkpoints.py fails unless every point printed its delays
	@for c in $(CHECKPOINT_CORNERS); do \
	  signoff sim $(CONFIG) walk --corner $$c --samples 0 --at code=$(CHECKPOINT_CODES) \
	    | tee -a build/sweep/walk.txt; \
	done
	python3 model/checkpoints.py build/sweep/walk.txt "$(CHECKPOINT_CORNERS)" $(CHECKPOINT_CODES) \
	  > build/sweep/checkpoints.txt
	python3 model/sweep.py build/sweep

# the datasheet's plots of the model and of the AC runs, from the last make sweep
plots:
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 model/plots.py build/sweep doc

clean:
	rm -rf build

# known-answer tests of the measurements in benches/measure
measure:
	@python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install --quiet pytest
	@python3 -c 'import numpy, scipy' 2>/dev/null || python3 -m pip install --quiet numpy scipy
	python3 -m pytest -q tests

test: measure signoff
