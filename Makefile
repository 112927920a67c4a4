PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all test signoff check sim blocks crossings plots model-startup model-load-step model-runs loop-runs loop-curves noise pump-load-line disable-curve clean

# block decks, each block's shortest first, and the corners that cross the sign-off's own
BLOCK_DECKS := clkdrv_tb pump_tb core_tb core_disable_tb tapsw_tb
CORNERS := tt ss_cold ff_hot
CROSSINGS := ss_cold_passive_high ff_hot_low_supply tt_res_low_cap_high tt_res_high_cap_low

all: build/gds/core.gds build/extracted/core.spice build/maiwell.save build/pump_start.ic build/pump_ground.ic build/corners/tt.spice

build/corners/tt.spice: maiwell/corners.py
	$(PYTHON) -m maiwell.corners build/corners

build/gds/core.gds: $(wildcard layout/*.py)
	$(PYTHON) layout/core.py $@

# the whole-circuit decks save the extracted core's nodes
build/extracted/core.spice: build/gds/core.gds signoff/core.toml $(wildcard spice/*.spice)
	$(SIGNOFF) extract signoff/core.toml core

build/maiwell.save: benches/include/save_extracted.sp build/extracted/core.spice benches/include/maiwell_all.spice $(wildcard spice/*.spice) maiwell/netlist.py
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

blocks: build/corners/tt.spice
	status=0; for deck in $(BLOCK_DECKS); do $(PYTHON) -m maiwell.blocks benches/blocks/$$deck.sp $(CORNERS) || status=1; done; exit $$status

crossings: build/corners/tt.spice
	status=0; for deck in $(BLOCK_DECKS); do $(PYTHON) -m maiwell.blocks benches/blocks/$$deck.sp $(CROSSINGS) || status=1; done; exit $$status

# the model's start-up and load step at the three corners, each with the parameters of that corner's model
# bench; a corner whose run folder already holds them is not simulated again
MODEL_RUNS ?= build/model-runs

model-runs:
	for corner in $(CORNERS); do \
		test -f $(MODEL_RUNS)/$$corner/spec/model/$$corner/model_parameters.json || \
		$(SIGNOFF) sim signoff/maiwell.toml model --corner $$corner --samples 0 --out $(MODEL_RUNS)/$$corner || exit 1; \
	done

model-startup: model-runs
	$(PYTHON) -m maiwell.modelplot startup $(MODEL_RUNS) doc/plots/model_startup.png

model-load-step: model-runs
	$(PYTHON) -m maiwell.modelplot load_step $(MODEL_RUNS) doc/plots/model_load_step.png

# the stability bench at the three corners, its raw files drawn as loop gain curves, and the output noise
# estimate from its tt run; a corner whose run folder already holds them is not simulated again
LOOP_RUNS ?= build/loop-runs
NOISE_RUN ?= build/noise
stability_run = test -f $(LOOP_RUNS)/$(1)/spec/stability/$(1)/loop0u_tap_i.raw || \
	$(SIGNOFF) sim signoff/maiwell.toml stability --corner $(1) --samples 0 --out $(LOOP_RUNS)/$(1)

loop-runs:
	for corner in $(CORNERS); do $(call stability_run,$$corner) || exit 1; done

loop-curves: loop-runs
	$(PYTHON) -m maiwell.loopplot $(LOOP_RUNS) doc/plots/loop_gain.png

noise:
	$(call stability_run,tt)
	$(PYTHON) -m maiwell.noise $(LOOP_RUNS)/tt/spec/stability/tt $(NOISE_RUN) doc/plots/output_noise.png

# the pump and clock driver alone under a stepped load at the three corners, on schematic transistors
LOAD_LINE_RUNS ?= build/load-line

$(LOAD_LINE_RUNS)/%/points.csv: build/corners/tt.spice $(wildcard spice/*.spice) maiwell/loadline.py maiwell/sim.py
	$(PYTHON) -m maiwell.loadline run $* $(@D)

pump-load-line: $(foreach corner,$(CORNERS),$(LOAD_LINE_RUNS)/$(corner)/points.csv)
	$(PYTHON) -m maiwell.loadline plot $(LOAD_LINE_RUNS) doc/plots/pump_load_line.png

# the disabled deck at tt as the sign-off runs it, then once more for its waveforms, since the bench's post
# deletes them; a run folder that already holds the sign-off's deck is not simulated again
# signoff sim exits 1 while the pending rows forward_disabled and stress_disabled miss at tt, so the run is judged
# by its log instead, which maiwell.disable refuses unless it holds the deck's measures
DISABLE_RUN ?= build/disable-runs/tt

disable-curve: all
	test -f $(DISABLE_RUN)/spec/disabled/tt/run.log || \
		$(SIGNOFF) sim signoff/maiwell.toml disabled --corner tt --samples 0 --out $(DISABLE_RUN) || \
		test -f $(DISABLE_RUN)/spec/disabled/tt/run.log
	$(PYTHON) -m maiwell.disable $(DISABLE_RUN)/spec/disabled/tt doc/plots/disable_tt.png

# the committed layout plot
plots: build/gds/core.gds
	$(PYTHON) layout/plot.py build/gds/core.gds doc/plots/core_layout.png

clean:
	rm -rf build
