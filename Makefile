PYTHON ?= python3
CORNER ?= tt
BENCH ?= gain
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all seq channel bench test pytest signoff clean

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

# CI
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: seq
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build spec
