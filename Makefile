PYTHON ?= python3
CORNER ?= tt
BENCH ?= gain
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LINEARITY_CORNERS ?= tt

.PHONY: all seq channel bench linearity test pytest signoff clean

all: seq

# SEQUENCER IMAGE FOR D_COSIM
seq: build/seq/norsa_seq.vvp

build/seq/norsa_seq.vvp: benches/norsa_seq_cosim.sv rtl/norsa_seq.sv
	mkdir -p build/seq
	iverilog -g2012 -Wall -Wno-timescale -s norsa_seq_cosim -o $@ $^

# DESIGN RUNS
channel: seq
	signoff run signoff/norsa.toml

bench: seq
	signoff sim signoff/norsa.toml $(BENCH) --corner $(CORNER)

# LINEARITY, OUTSIDE CI
# The bench has its own configuration outside signoff/, so CI does not run it.
linearity:
	@status=0; for corner in $(LINEARITY_CORNERS); do \
	  signoff sim benches/linearity.toml linearity --corner $$corner --out build/linearity/$$corner \
	    || status=1; \
	  $(PYTHON) benches/inl.py build/linearity/$$corner/spec/linearity/$$corner/run.log \
	    > build/linearity/$$corner/inl.txt || status=1; \
	  cat build/linearity/$$corner/inl.txt; \
	done; exit $$status

# CI
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: seq
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build spec
