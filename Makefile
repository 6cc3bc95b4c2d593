# Kreslo build and sign-off

SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := reg dropout loop step iq start psrr noise wakeup hold pd

.DEFAULT_GOAL := all

include mk/seq.mk

.PHONY: all build generated sim test crossings clean

all: sim

build: seq generated

# Check that the committed generated netlists match their generators
generated:
	python3 spice/ldo_div.py
	git diff --exit-code -- spice/ldo_div.spice

# Simulate the macro at the typical corner and print the table
sim: build
	$(SIGNOFF) sim signoff/kreslo.toml $(TT_BENCHES) --corner tt --samples 0 --out build/sim
	cat build/sim/spec/table.md

# Sign off every configuration
test: build
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build

# Run the shortest benches at the crossings of the specification's ranges (outside CI)
CROSSINGS := ss_hot,ff_hot_low,ff_cold_low,ss_cold_bcs,ff_hot_wcs,tt_hot_high

crossings: build
	$(SIGNOFF) sim sweeps/crossings.toml reg loop step start --corner $(CROSSINGS) --samples 0 --out build/crossings
	cat build/crossings/spec/table.md
