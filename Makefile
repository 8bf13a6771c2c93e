CONFIGS := $(wildcard signoff/*.toml)
CONFIG  ?= signoff/alsbiq.toml
CORNER  ?= typ
PYTHON  ?= python3

RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: all rtl sequencer-sim sim pytest signoff test plots clean

all: rtl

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

# one bench at one corner, while designing
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: sequencer-sim pytest signoff

# datasheet curves from the sine and wake runs at typ
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
