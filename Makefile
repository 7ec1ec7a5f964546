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

.PHONY: all netlists layout sim signoff measure test stress crossings clean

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

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists
	signoff run $(CONFIG)

# start-up with the comparator offset forced to -3 and +3 sigma and both servo integrators
# preset to either rail, at every corner; too long for CI, so its figures are recorded
STRESS_CORNERS := tt:1.2 ss_hot:1.08 ss_cold:1.08 ff_cold:1.32
stress: netlists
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
crossings: netlists
	@mkdir -p build/crossings
	@set -o pipefail; for c in $(CROSSINGS); do for b in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$b --corner $$c | grep -E "^($$b|row) " | tee -a build/crossings/rows.txt || exit 1; \
	done; done

clean:
	rm -rf build

# known-answer tests of the measurements in benches/measure
measure:
	@python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install --quiet pytest
	python3 -m pytest -q tests

test: measure signoff
