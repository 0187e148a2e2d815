XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCKS := rgc_buffer bias_bank ref_leg gain_mirror_a gain_mirror_b gain_mirror_c fold_cell_a fold_cell_b restorer
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
CORE_BLOCKS := gain_mirror_a gain_mirror_b ref_leg fold_cell_a fold_cell_b restorer
BENCHES := func ripple step ramp power loop cellloop startup dc supply match speed bankstart model
CONFIG := signoff/inufold.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_CONFIG := signoff/inufold_core.toml
PYTHON ?= python3
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ss_cold_low_passives,ff_hot_high_passives
CROSSING_BENCHES := loop cellloop startup func

.PHONY: all netlists layout test crossings datasheet clean op capture logic flow $(BENCHES)

# func simulates the extracted core, so the core is drawn first
all: netlists layout
	signoff sim $(CONFIG) func --corner tt

netlists: $(NETLISTS) build/core/inufold_core.spice

# the core's schematic with its blocks, for the configuration that judges the core alone
build/core/inufold_core.spice: spice/inufold_core.spice $(CORE_BLOCKS:%=build/xschem/%.spice)
	@mkdir -p build/core
	cat $^ > $@

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

layout: build/layout/inufold_core.gds build/layout/inufold_core.spice

# magic stops at a prompt for input when a save fails, so stdin is closed
build/layout/inufold_core.gds: layout/core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1
	@test -s $@ || { tail -20 build/layout/core.log; exit 1; }

# the netlist that the chain simulates: Magic's extraction with its unit fingers merged
build/layout/inufold_core.spice: build/layout/inufold_core.gds layout/extract.tcl layout/fingers.py spice/inufold_core.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/layout/extract.log 2>&1
	@test -s build/layout/flat.spice || { tail -20 build/layout/extract.log; exit 1; }
	$(PYTHON) layout/fingers.py build/layout/flat.spice spice/inufold_core.spice inufold_core $@

doc/inufold_core.png: build/layout/inufold_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

$(BENCHES): netlists layout
	signoff sim $(CONFIG) $@ --corner $(or $(CORNER),tt)

# op probes devices by their schematic names inside the core
op: netlists
	signoff sim $(CONFIG) op --schematic --corner $(or $(CORNER),tt)

# capture logic: its Icarus benches and the stock flow, which runs in build/flow
logic flow:
	signoff sim $(CONFIG) $@ --corner tt

capture:
	flow/run.sh build/flow

# shortest bench of each block at the crossings of the ranges, run by hand
crossings: netlists layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(or $(JOBS),4)

test: netlists layout
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)
	@echo "pending rows:"; cat signoff/pending

# plots and quoted figures from a whole run of the chain, model records included
RUN ?= build/signoff/inufold
datasheet:
	$(PYTHON) doc/plots.py $(RUN)

clean:
	rm -rf build
