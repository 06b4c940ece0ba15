CONFIG   := signoff/alfhiv.toml
BENCHES  := regulate startup loadstep electrode trim stress ea_loop bias_startup
BLOCKS   := $(wildcard benches/blocks/*.spice)
PYTHON   ?= python3

.PHONY: sim check signoff settled kit blocks layout clean

# whole macro at the typical corner, one bench after another, no mismatch samples
sim:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

check:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# pump core drawn in Magic from the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/pump_core.gds

build/layout/pump_core.gds: layout/pump_core.tcl
	@mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pump_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || (tail -20 build/layout/magic.log; exit 1)
# settled starts of the closed-loop benches at every corner, into tests/cases
settled:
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

clean:
	rm -rf build
