SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layout test proof crossings mismatch compare records clean

# drawn leaves, each with the configuration that judges it alone
LEAF_CELLS := core ota_core gain_boost follower bias lshift
LAYOUT_CELLS := $(LEAF_CELLS) channel
config_of = $(if $(filter ota_core gain_boost,$(1)),signoff/ota.toml,signoff/$(1).toml)
LAYOUTS := $(LAYOUT_CELLS:%=build/layout/%.gds)
LEAVES := $(LEAF_CELLS:%=build/layout/%.gds)

# the macro and the leaves that the benches simulate with their fingers merged
MERGED := $(patsubst %,build/merged/%.spice,ota_core gain_boost follower channel)

all: build/setup.done build/sequencer.vvp $(LAYOUTS) $(MERGED) build/xschem/channel_tb.spice

# the python packages of the post steps, the model and the tests, and the patch tool of the planted
# faults, so that either of the README's commands can run first on a fresh machine
build/setup.done: requirements.txt
	mkdir -p build
	command -v patch >/dev/null || { apt-get update -qq && apt-get install -y -qq --no-install-recommends patch; }
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Magic's own netlists stay beside the merged ones, for comparison
.SECONDARY: $(MERGED:build/merged/%=build/extracted/%)

build/sequencer.vvp: rtl/sequencer.sv rtl/clock_gate.sv rtl/sequencer_cosim.sv
	mkdir -p build
	iverilog -g2012 -s sequencer_cosim -o $@.$$$$ $^ && mv $@.$$$$ $@

layout: $(LAYOUTS)

# the kit's PCells write a fixed file under /tmp while they load, so two scripts at once break each other
build/layout/%.gds: layout/%.py layout/kit.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout flock /tmp/wolframcup-pcells.lock klayout -zz -t -rd output=$@.$$$$.gds -r $< && mv $@.$$$$.gds $@

# the channel macro from the drawn leaves and the kit's cells, with its abstract
build/layout/channel.gds: layout/channel.py layout/kit.py layout/lef.py $(LEAVES)
	mkdir -p build/layout
	klayout -zz -t -rd output=$@.$$$$.gds -rd lef=build/layout/channel.lef.$$$$ -r $< && mv build/layout/channel.lef.$$$$ build/layout/channel.lef && mv $@.$$$$.gds $@

# Magic's netlist of a drawn leaf, and the same with each transistor's fingers merged into one device
build/extracted/%.spice: build/layout/%.gds $(wildcard circuits/*.spice)
	signoff extract $(call config_of,$*) $*

build/merged/%.spice: build/extracted/%.spice layout/fingers.py
	mkdir -p build/merged
	python3 -m layout.fingers $< $@.$$$$ && mv $@.$$$$ $@

# the testbench deck, netlisted by xschem from its schematic and the channel's symbol
# xschem exits 1 with no netlist where HOME has no .xschem folder, so it runs with a home of its own
XSCHEM_SOURCES := xschem/xschemrc xschem/channel_tb.sch xschem/channel.sym xschem/adc_load.sym
build/xschem/channel_tb.spice: $(XSCHEM_SOURCES)
	mkdir -p build/xschem/home/.xschem
	HOME=$(abspath build/xschem/home) xschem -r -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
		-o build/xschem -N $(@F).part xschem/channel_tb.sch > $@.log 2>&1 || { cat $@.log; exit 1; }
	if grep -E "Symbol not found|Error:" $@.log || grep "IS MISSING" $@.part; then exit 1; fi
	mv $@.part $@

# committed plots of the drawn leaves, every one at the same scale; make layout_plots
LAYOUT_PLOTS := $(LAYOUT_CELLS:%=doc/%_layout.png)
.PHONY: layout_plots
layout_plots: $(LAYOUT_PLOTS)

doc/%_layout.png: build/layout/%.gds layout/plot.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd cell=$* -rd gds=$< -rd output=$@ -r layout/plot.py

# the main job: the proof at tt, printing both reads
proof: all
	signoff sim signoff/wolframcup.toml proof --corner tt

# the sequencer through the stock flow, in build/seq_flow
.PHONY: seq_flow
seq_flow: build/setup.done
	python3 -m flow.seq_flow

# the targets that write a page naming their run refuse to start without it
LABELLED := $(filter crossings detector records,$(MAKECMDGOALS))
ifneq ($(LABELLED),)
ifeq ($(LABEL),)
$(error $(LABELLED): LABEL must name the run)
endif
endif

# one run outside CI, logged as build/KIND/BENCH.CORNER[.VIEW].log; $(1) configuration, $(2) more options
# a missed row is a figure to record, so each log keeps the run's exit status and make goes on
define record
	mkdir -p $(@D)
	signoff sim $(1) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) $(2) -j 1 --out $(basename $@) > $@.part 2>&1; \
	echo "signoff sim exit status $$?" >> $@.part
	mv $@.part $@
endef

# crossings of the ranges, run once outside CI, nominal devices; make -j2 crossings LABEL="the tree of 1a2b3c4"
CROSSING_BENCHES := startup lshift ota_gain follower loop wake inl pedestal leakage
CROSSING_CORNERS := slow_hot fast_low fast_cold slow_fast_passives fast_slow_passives
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))

crossings: $(CROSSING_LOGS)
	tail -q -n +1 $^ | grep -v '^Not a sign-off'
	python3 crossings/table.py build/crossings doc/crossings.rst "$(LABEL)" $(CROSSING_BENCHES)

build/crossings/%.log: build/setup.done build/sequencer.vvp $(LAYOUTS) $(MERGED)
	$(call record,crossings/wolframcup.toml,--samples 0)

# 30 mismatch samples at slow and fast, run once outside CI; make -j2 mismatch
MISMATCH_BENCHES := ota_gain inl pedestal ratio
MISMATCH_LOGS := $(foreach bench,$(MISMATCH_BENCHES),$(foreach corner,slow fast,build/mismatch/$(bench).$(corner).log))

mismatch: $(MISMATCH_LOGS)
	tail -q -n +1 $^ | grep -v '^Not a sign-off'

build/mismatch/%.log: build/setup.done build/sequencer.vvp $(LAYOUTS) $(MERGED)
	$(call record,mismatch/wolframcup.toml,)

# the main figures of the schematic and the extracted core side by side, nominal devices; make -j2 compare
COMPARE_BENCHES := proof pedestal leakage ratio noise loop
COMPARE_LOGS := $(foreach bench,$(COMPARE_BENCHES),$(foreach corner,tt fast,$(foreach view,schematic extracted,build/compare/$(bench).$(corner).$(view).log)))

compare: $(COMPARE_LOGS)
	tail -q -n +1 $^ | grep -v '^Not a sign-off'

build/compare/%.log: build/setup.done build/sequencer.vvp $(LAYOUTS) $(MERGED)
	$(call record,signoff/wolframcup.toml,--samples 0 $(if $(filter schematic,$(word 3,$(subst ., ,$*))),--schematic))

# model records and datasheet plots from one sign-off run of signoff/wolframcup.toml, outside CI
# make records RUN=../ci-clone/build/signoff/wolframcup LABEL="the CI run of 1a2b3c4"
RUN ?= build/signoff/wolframcup
records: build/setup.done
	python3 -m doc.records $(RUN) "$(LABEL)"
	python3 -m doc.plots $(RUN) "$(LABEL)"
	python3 -m doc.datasheet $(RUN) "$(LABEL)"

# the steps share one shell, so that each build/cpu/after_STEP.times holds the shell's cumulative times
# after that step (doc/cputime.py)
test: all
	mkdir -p build/cpu && rm -f build/cpu/after_*.times
	python3 -m pytest -q tests && times > build/cpu/after_pytest.times && \
	for cell in $(LAYOUT_CELLS); do python3 -m layout.kit_rules build/layout/$$cell.gds $$cell --check || exit 1; done && \
	times > build/cpu/after_kit_rules.times && \
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; times > build/cpu/after_$$(basename $$config .toml).times; done

clean:
	rm -rf build

# output noise, phase margins and reset residue for a detector of 1 to 1000 pF, run once outside CI
# make -j3 detector LABEL="the tree of 1a2b3c4"
# the points from 400 to 500 pF resolve where the 16-clock reset first leaves more than 1 mV
DETECTOR_PF := 1 2 5 10 20 50 100 200 300 400 420 440 450 460 470 480 500 700 1000
DETECTOR_LOGS := $(foreach bench,regate noise loop,$(foreach corner,tt slow fast,$(foreach pf,$(DETECTOR_PF),build/detector/$(bench).$(corner).$(pf)p.log)))

.PHONY: detector
detector: $(DETECTOR_LOGS)
	tail -q -n +1 $^ | grep -v '^Not a sign-off'
	python3 detector/table.py doc/detector.rst "$(LABEL)" $^
	python3 -m detector.plot doc/detector.png "$(LABEL)" $^

build/detector/%.log: build/sequencer.vvp $(LAYOUTS) $(MERGED)
	$(call record,signoff/wolframcup.toml,--at cdet=$(word 3,$(subst ., ,$*)))

# the low-range leakage window on the finger-merged netlists and on Magic's own, each with C0's series
# resistor as the kit has it and raised to 55 Ohm, nominal devices at tt, run once outside CI; make -j2 netlists
# signoff names the run folder after the corner and any --at value, such as tt_c0_series_55.0
NETLIST_RUNS := merged extracted merged.c0_55 extracted.c0_55
NETLIST_FOLDER = $$(echo build/netlists/$(1)/spec/leakage_nodes/tt*)

.PHONY: netlists
netlists: $(NETLIST_RUNS:%=build/netlists/%.log)
	python3 -m netlists.slopes --netlist build/merged/channel.spice --netlist build/extracted/channel.spice \
		$(foreach run,$(NETLIST_RUNS),$(run)=$(call NETLIST_FOLDER,$(run)))
	grep -H "cpu time of this run" $(foreach run,$(NETLIST_RUNS),$(call NETLIST_FOLDER,$(run))/run.log)

build/netlists/%.log: build/setup.done $(MERGED) netlists/wolframcup.toml netlists/leakage_nodes.sp netlists/slopes.py
	mkdir -p $(@D)
	signoff sim netlists/wolframcup.toml leakage_nodes --corner tt -j 1 -D form=$(word 1,$(subst ., ,$*)) \
		$(if $(word 2,$(subst ., ,$*)),--at c0_series=$(patsubst c0_%,%,$(word 2,$(subst ., ,$*)))) \
		--out build/netlists/$* > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@
