PYTHON ?= python3
# klayout.db for the layout script: the machine's Python, which has it, not the test venv
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORNER ?= tt
BENCH ?= gain
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all seq gds layout-png channel bench test pytest signoff clean

all: seq

# SEQUENCER IMAGE FOR D_COSIM
seq: build/seq/norsa_seq.vvp

build/seq/norsa_seq.vvp: benches/norsa_seq_cosim.sv rtl/norsa_seq.sv
	mkdir -p build/seq
	iverilog -g2012 -Wall -Wno-timescale -s norsa_seq_cosim -o $@ $^

# DRAWN CORE
gds: build/gds/norsa_core.gds

build/gds/norsa_core.gds: layout/norsa_core.py
	$(LAYOUT_PYTHON) layout/norsa_core.py

layout-png: doc/norsa_core_layout.png

doc/norsa_core_layout.png: build/gds/norsa_core.gds layout/norsa_core_png.py
	klayout -zz -r layout/norsa_core_png.py

# DESIGN RUNS
channel: seq
	signoff run signoff/norsa.toml

bench: seq
	signoff sim signoff/norsa.toml $(BENCH) --corner $(CORNER)

# CI
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: seq gds
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build spec
