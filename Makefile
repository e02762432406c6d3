SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test proof crossings clean

all: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build
	iverilog -g2012 -s sequencer_cosim -o $@ $^

# the main job: the proof at tt, printing both reads
proof: all
	signoff sim signoff/wolframcup.toml proof --corner tt

# crossings of the ranges, run once outside CI, nominal devices; make -j2 crossings
CROSSING_BENCHES := startup ota_gain follower loop wake inl pedestal leakage
CROSSING_CORNERS := slow_hot fast_low fast_cold slow_fast_passives fast_slow_passives
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))

crossings: $(CROSSING_LOGS)
	tail -q -n +1 $^ | grep -v '^Not a sign-off'

build/crossings/%.log: all
	mkdir -p build/crossings
	bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); \
	signoff sim crossings/wolframcup.toml $$bench --corner $$corner --samples 0 --out build/crossings/$* > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@

test: all
	python3 -m pytest -q tests
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
