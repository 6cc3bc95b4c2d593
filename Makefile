# Kreslo build and sign-off

SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := reg dropout loop step iq start psrr noise wakeup hold pd
PYTHON_EXE ?= python3
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
DRAWN    := ldo_ea ldo_pass ldo_div
GDS      := $(DRAWN:%=build/gds/%.gds)
LEF      := $(DRAWN:%=build/lef/%.lef)
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

.DEFAULT_GOAL := all

include mk/seq.mk
include mk/model.mk

.PHONY: all build generated layout lef lef-test rules rules-test flow flow-test seq-netlist-test png plots sim test crossings noise-split noise-split-test clean

all: sim

build: seq generated layout lef

# Check that the committed generated netlists match their generators
generated:
	python3 spice/ldo_div.py
	git diff --exit-code -- spice/ldo_div.spice

# Draw the drawn blocks with the kit's PCells
layout: $(GDS)

$(GDS) &: layout/kreslo_layout.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/kreslo_layout.py

# Write the LEF abstract of each drawn block
lef: $(LEF)

build/lef/%.lef: build/gds/%.gds layout/ports/%.ports layout/kreslo_lef.py
	$(PYTHON_EXE) layout/kreslo_lef.py --tech $(TECH_LEF) $< $* layout/ports/$*.ports $@

lef-test:
	$(PYTHON_EXE) -m unittest -v tests.test_lef

# Measure LU.b and the wide-line spacing rules on every drawn block
rules: layout
	$(PYTHON_EXE) layout/check_rules.py $(GDS)

rules-test:
	$(PYTHON_EXE) -m unittest -v tests.test_rules

# Take the sequencer through the stock OpenROAD flow into build/flow
flow: $(SEQ_ROUTED)

# Test the flow script's report parsing
flow-test:
	$(PYTHON_EXE) -m unittest -v tests.test_flow

# Test the sequencer's netlist writer
seq-netlist-test:
	$(PYTHON_EXE) -m unittest -v tests.test_seq_netlist

# Render the layout pictures for the datasheet
png: layout
	$(PYTHON_EXE) layout/render.py $(KLAYOUT_TECH)/sg13g2.lyp $(foreach cell,$(DRAWN),build/gds/$(cell).gds doc/layout_$(cell).png)

# Simulate the datasheet's curves at the three corners and plot them
PLOT_BENCHES := reg loop step wakeup psrr
PLOT_JOBS ?= 4

plots: build
	$(SIGNOFF) sim signoff/kreslo.toml $(PLOT_BENCHES) --corner tt,ss_cold,ff_hot --samples 0 -j $(PLOT_JOBS) --out build/plots
	python3 doc/plots.py build/plots doc

# Simulate the macro at the typical corner and print the table
sim: build
	$(SIGNOFF) sim signoff/kreslo.toml $(TT_BENCHES) --corner tt --samples 0 --out build/sim
	cat build/sim/spec/table.md

# Sign off every configuration
test: build model-test rules-test flow-test seq-netlist-test lef-test noise-split-test rules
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
	$(SIGNOFF) sim sweeps/crossings.toml reg loop step start wakeup psrr --corner $(CROSSINGS) --samples 0 --out build/crossings
	cat build/crossings/spec/table.md

# Split the output noise by device group at the three corners and both loads (outside CI)
# It runs on the schematics, because the groups are found by the schematic's instance names.
NOISE_RUN := build/noise-split

noise-split: build
	$(SIGNOFF) sim sweeps/noise.toml noise_split --corner tt,ss_cold,ff_hot --at iload=50e-6,2e-3 --schematic --samples 0 -j 2 --out $(NOISE_RUN)
	python3 scripts/noise_split.py $(NOISE_RUN)/spec/noise_split/*/noise_split.txt

# Test the noise split's parsing and grouping
noise-split-test:
	$(PYTHON_EXE) -m unittest -v tests.test_noise_split
