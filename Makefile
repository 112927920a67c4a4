PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all test signoff check sim clean

all: build/maiwell.save build/pump_start.ic build/pump_ground.ic

build/maiwell.save: benches/include/save_top.sp benches/include/maiwell_all.spice $(wildcard spice/*.spice) maiwell/netlist.py
	mkdir -p build
	$(PYTHON) -m maiwell.netlist save $< > $@.tmp
	mv $@.tmp $@

build/pump_start.ic: VNEG = -6.0
build/pump_ground.ic: VNEG = 0
build/pump_%.ic: benches/include/save_top.sp benches/include/maiwell_all.spice $(wildcard spice/*.spice) maiwell/sim.py
	mkdir -p build
	$(PYTHON) -m maiwell.sim start $< $(VNEG) > $@.tmp
	mv $@.tmp $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		$(SIGNOFF) run $$config || exit 1; \
	done

check: test signoff

sim: all
	$(SIGNOFF) sim signoff/maiwell.toml regulation --corner tt --samples 0
	$(PYTHON) -m maiwell.plot build/signoff/maiwell.sim.regulation/spec/regulation/tt build/vneg_tt.png

clean:
	rm -rf build
