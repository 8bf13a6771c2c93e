CONFIGS := $(wildcard signoff/*.toml)
CONFIG  ?= signoff/alsbiq.toml
CORNER  ?= typ
PYTHON  ?= python3

RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv

# a recipe that pipes signoff into tee fails when signoff fails
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all rtl layout extract sequencer-sim flow sim pytest signoff test plots crossings mismatch sweep sine-long clean

all: rtl layout

# the drawn core (amp, cmfb, sabnet) from the kit's PCells
LAYOUT_GDS := build/gds/amp.gds build/gds/cmfb.gds build/gds/sabnet.gds
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/core.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py -rd out=build/gds

# compiled sequencer for d_cosim
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

build/rtl/sequencer_tb.vvp: rtl/sequencer.sv rtl/sequencer_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

sequencer-sim: build/rtl/sequencer_tb.vvp
	vvp -n $<
	rtl/sequencer_bench.sh

# the sequencer through the kit's OpenROAD flow into build/flow, timed at slow and fast
flow:
	rtl/flow/run.sh

# Magic's extraction of the drawn cells with each transistor's fingers merged, which the models
# configuration simulates (signoff checks that it matches the schematic and keeps the capacitance)
EXTRACTED := build/extracted/merged/amp.spice build/extracted/merged/cmfb.spice build/extracted/merged/sabnet.spice
extract: $(EXTRACTED)

$(EXTRACTED) &: $(LAYOUT_GDS) cells/amp.spice cells/cmfb.spice cells/sabnet.spice benches/merge_fingers.py
	mkdir -p build/extracted/merged
	signoff extract signoff/core.toml amp cmfb sabnet
	for cell in amp cmfb sabnet; do \
	  $(PYTHON) benches/merge_fingers.py build/extracted/$$cell.spice build/extracted/merged/$$cell.spice || exit 1; \
	done

# one bench at one corner, while designing
sim: rtl layout extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration at once, each into its own log, printed in turn with its run times
RUN_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))
signoff: rtl layout extract
	@mkdir -p build/logs; \
	for config in $(RUN_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc ) & \
	done; wait; status=0; \
	for config in $(RUN_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.rc)" = 0 ] || status=1; \
	  $(PYTHON) benches/runtimes.py build/signoff/$$name || status=1; \
	done; exit $$status

test: sequencer-sim pytest signoff

# each block's shortest bench and the wake-up at every crossing of the ranges, outside CI
CROSSINGS := $(shell sed -n 's/^name = "\(.._1[03][28]_.*\)"/\1/p' benches/crossings.toml | tr '\n' ',' | sed 's/,$$//')
CROSSING_BENCHES := amp_ac amp_stb cmfb_stb bias_stb bias_start dac_start loop_delay noise saturation fullscale model
JOBS ?= 8

crossings: rtl layout extract
	mkdir -p build/crossings
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) \
	  --out build/crossings/blocks 2>&1 | tee build/crossings/blocks.txt
	signoff sim benches/crossings.toml wake --corner $(CROSSINGS) --at vin=-0.5,0.5 --samples 0 -j $(JOBS) \
	  --out build/crossings/wake 2>&1 | tee build/crossings/wake.txt

# thirty fixed-seed mismatch samples of the wake-up at typ, outside CI
mismatch: rtl layout extract
	mkdir -p build/mismatch
	signoff sim signoff/alsbiq.toml wake --corner typ --at vin=-0.5,0.5 --samples 30 -j $(JOBS) \
	  --out build/mismatch/wake 2>&1 | tee build/mismatch/wake.txt
	$(PYTHON) benches/mismatch_summary.py build/mismatch/wake/spec/values.csv wake_mean_mismatch

# the whole macro on transistors at slow on a 4096-cycle record (56 min on one core in the run of
# doc/sine_long.rst), and
# the loop model's figures at the same corner, for the datasheet's transistor SNDR; outside CI
sine-long: rtl layout extract
	mkdir -p build/sine-long
	signoff sim benches/long.toml sine_long model --corner slow -j 2 --out build/sine-long/runs 2>&1 \
	  | tee build/sine-long/runs.txt

# the loop model's SNDR against f_u/fs and input amplitude on the block parameters of typ and cold,
# outside CI
sweep: rtl layout extract
	mkdir -p build/sweep
	signoff sim signoff/alsbiq.toml model --corner typ,cold -j 2 --out build/sweep/blocks 2>&1 \
	  | tee build/sweep/blocks.txt
	$(PYTHON) -m model.sweep build/sweep/blocks/spec/model/typ/params.json \
	  build/sweep/blocks/spec/model/cold/params.json --out doc

# datasheet curves from the sine, wake and model runs at typ
plots: layout
	$(PYTHON) doc/plots.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/layout_plot.py -rd gds=build/gds -rd png=doc/layout.png

clean:
	rm -rf build
