CONFIG   := signoff/alfhiv.toml
BENCHES  := regulate startup loadstep electrode trim stress ea_loop bias_startup
BLOCKS   := $(wildcard benches/blocks/*.spice)
PYTHON   ?= python3

.PHONY: sim check signoff settled kit blocks layout crossings crossing-runs crossing-record sequencer-bench model-params model-records trim-cosim clean

# whole macro at the typical corner, one bench after another, no mismatch samples
sim: layout
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

# the measurement scripts' tests, with the two packages that they import
check:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir numpy pytest
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# trim sequencer on the real-number model at each corner, in Icarus
sequencer-bench:
	$(PYTHON) -m measure.sequencer_bench

# drawn blocks, each from its own Magic script on the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := pump_core error_amp

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || (tail -20 build/layout/$*.log; exit 1)

# settled starts of the closed-loop benches at every corner, into tests/cases
settled: layout
	$(PYTHON) -m measure.settle

# kit model headers for the block benches in benches/blocks
kit: build/kit/tt.spice build/kit/ss.spice build/kit/ff.spice

build/kit/%.spice:
	@mkdir -p $(dir $@)
	printf '* kit models for the block benches, written by the Makefile\n.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $*\n' > $@

blocks: kit
	@mkdir -p build/blocks
	@for deck in $(BLOCKS); do \
	    echo "== $$deck"; \
	    (cd build/blocks && ngspice -b ../../$$deck 2>&1 | grep -E '^[a-z_0-9]+ += ' ) || exit 1; \
	done

# CROSSINGS
# The shortest bench of each block, the closed-loop benches that start from a settled state, and the
# model bench at one crossing, at crossings of the specification's ranges, outside CI. Every simulation
# runs on one thread, two at a time (CROSSING_JOBS), and a failed run is written into the record rather
# than stopping the others. CROSSING_ONLY reruns some of the runs; the record keeps the others from its
# last version.
CROSSINGS          := slow_hot fast_cold fast_hot_low_vdd fast_hot_low_passives slow_cold_high_passives
CROSSINGS_LOW_VDD  := slow_hot fast_hot_low_vdd slow_cold_high_passives
CROSSINGS_STARTED  := slow_hot fast_hot_low_vdd
CROSSING_RUNS      := $(foreach corner,$(CROSSINGS),startup/$(corner)) \
                      $(foreach corner,$(CROSSINGS_LOW_VDD),pump_headroom/$(corner)) \
                      $(foreach bench,amplifier bias_startup,$(foreach corner,$(CROSSINGS),$(bench)/$(corner))) \
                      $(foreach bench,regulate loadstep electrode,$(foreach corner,$(CROSSINGS_STARTED),$(bench)/$(corner))) \
                      model/slow_hot
CROSSING_ONLY      ?= $(CROSSING_RUNS)
CROSSING_JOBS      ?= 2

crossings: layout
	rm -rf build/crossings
	@mkdir -p build/crossings
	$(MAKE) -j $(CROSSING_JOBS) crossing-runs
	$(MAKE) crossing-record

crossing-runs: $(CROSSING_ONLY:%=build/crossings/%.status)

crossing-record:
	$(PYTHON) -m measure.crossings build/crossings doc/crossings.md $(CROSSING_RUNS)

build/crossings/%.status:
	@mkdir -p $(dir $@)
	@echo "== $* started $$(date -u +%H:%M:%S)"
	@echo $(CROSSING_JOBS) > build/crossings/$*.jobs
	@/usr/bin/time -f '%e %U %S' -o build/crossings/$*.time \
	    signoff sim $(if $(filter pump_headroom,$(*D)),signoff/records/crossings_pump_core.toml,signoff/records/crossings.toml) $(*D) \
	    --corner $(*F) --samples 0 -j 1 --out build/crossings/$* > build/crossings/$*.log 2>&1; \
	    echo $$? > $@
	@echo "== $* exit $$(cat $@), $$(tail -1 build/crossings/$*.log)"

# MODEL
# The model bench at each corner fits the parameter sets, which model/corners.svh takes from its runs.
MODEL_CORNERS := tt slow_cold fast_hot

model-params: layout
	@for corner in $(MODEL_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner -j 1 --out build/model-$$corner || exit 1; \
	    test -s build/model-$$corner/spec/model/$$corner/model_params.json || exit 1; \
	done
	$(PYTHON) -m measure.model_params model/corners.svh \
	    $(foreach corner,$(MODEL_CORNERS),build/model-$(corner)/spec/model/$(corner)/model_params.json)

# output over the codes and the supply, and the trim yield, from the model alone
model-records:
	$(PYTHON) -m measure.model_records

clean:
	rm -rf build

# TRIM SEQUENCER
.PHONY: sequencer-reset sequencer-flow

sequencer-reset:
	bash benches/sequencer_reset.sh

# stock OpenROAD flow for sky130hd, timed at the slow and fast cell corners, into build/sequencer_flow
sequencer-flow:
	bash flow/sequencer.sh

# SEQUENCER ON TRANSISTORS
# One five-step search on the macro at tt through ngspice's d_cosim, outside CI; a failed run is
# written into the record.
trim-cosim: layout
	@mkdir -p build/cosim
	iverilog -g2012 -o build/cosim/trim_sar_cosim benches/cosim/trim_sar_cosim.sv rtl/trim_sar.sv
	-( /usr/bin/time -p signoff sim signoff/records/trim_cosim.toml trim_cosim --corner tt -j 1 --out build/cosim/run ) > build/cosim/sim.log 2>&1
	$(PYTHON) -m measure.trim_cosim_record build/cosim doc/trim_cosim.md
