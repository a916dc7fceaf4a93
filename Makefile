PYTHON ?= python3
# klayout.db for the layout script: the first of PYTHON_EXE and python3 that imports it, as an
# absolute path, so that a venv first on the path does not change it
LAYOUT_PYTHON ?= $(shell for candidate in $(PYTHON_EXE) python3; do \
  $$candidate -c 'import sys, klayout.db; print(sys.executable)' 2>/dev/null && break; done)
CORNER ?= tt
BENCH ?= gain
JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LINEARITY_CORNERS ?= tt

.PHONY: all seq gds layout-png channel typical bench crossings linearity curves model-run records flow test pytest signoff clean

all: seq

# SEQUENCER IMAGE FOR D_COSIM
seq: build/seq/norsa_seq.vvp

build/seq/norsa_seq.vvp: rtl/tb/norsa_seq_cosim.sv rtl/norsa_seq.sv
	mkdir -p build/seq
	iverilog -g2012 -Wall -Wno-timescale -s norsa_seq_cosim -o $@ $^

# DRAWN CORE
gds: build/gds/norsa_core.gds

build/gds/norsa_core.gds: layout/norsa_core.py
	@test -n "$(LAYOUT_PYTHON)" || { echo "no Python with klayout.db for the layout script" >&2; exit 1; }
	$(LAYOUT_PYTHON) layout/norsa_core.py

layout-png: doc/norsa_core_layout.png

doc/norsa_core_layout.png: build/gds/norsa_core.gds layout/norsa_core_png.py
	klayout -zz -r layout/norsa_core_png.py

# SEQUENCER THROUGH THE STOCK FLOW
flow:
	$(PYTHON) benches/flow.py

# DESIGN RUNS
channel: seq gds
	signoff run signoff/norsa.toml

# The whole channel at typical: every deck bench, without mismatch samples
typical: seq gds
	signoff sim signoff/norsa.toml gain undershoot noise baseline polezero power powerdown wake \
	  stability startup --corner tt --samples 0 -j $(JOBS) --out build/typical

bench: seq gds
	signoff sim signoff/norsa.toml $(BENCH) --corner $(CORNER)

# Every bench but the mismatch runs, at the crossings of the specified ranges; outside CI
CROSSINGS := ss_hot_low,ss_cold_high,ff_hot_low,ff_cold_high,ss_cold_rc_low,ff_hot_rc_high
# The wake-ups after a short and a long power-down also run at the other crossings of the two
# supply ends and the two temperature ends with tt, ss and ff transistors
WAKE_CROSSINGS := $(CROSSINGS),ss_hot_high,ff_cold_low,tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high
# The wake-ups after a long power-down and after power-up run with every pd phase and ramp of
# their rows. A miss in one command does not stop the others, and the target fails if any missed.
crossings: seq gds
	@status=0; \
	signoff sim signoff/crossings/norsa_crossings.toml startup stability gain undershoot power \
	  powerdown noise --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings \
	  || status=1; \
	signoff sim signoff/crossings/norsa_crossings.toml wake --corner $(WAKE_CROSSINGS) \
	  --samples 0 --at period=1e-6,1.111e-6 -j $(JOBS) --out build/crossings-wake || status=1; \
	signoff sim signoff/crossings/norsa_crossings.toml wake_sleep --corner $(WAKE_CROSSINGS) \
	  --samples 0 --at phase=0.1,0.5 -j $(JOBS) --out build/crossings-sleep || status=1; \
	signoff sim signoff/crossings/norsa_crossings.toml wake_ramp --corner $(CROSSINGS) \
	  --samples 0 --at ramp=1e-6,200e-6,1e-3 -j $(JOBS) --out build/crossings-ramp || status=1; \
	exit $$status

# LINEARITY, OUTSIDE CI
# The bench has its own configuration outside signoff/, so CI does not run it.
linearity: seq gds
	@status=0; for corner in $(LINEARITY_CORNERS); do \
	  signoff sim benches/linearity.toml linearity --corner $$corner --out build/linearity/$$corner \
	    || status=1; \
	  $(PYTHON) benches/inl.py build/linearity/$$corner/spec/linearity/$$corner/run.log \
	    > build/linearity/$$corner/inl.txt || status=1; \
	  cat build/linearity/$$corner/inl.txt; \
	done; exit $$status

# DATASHEET CURVES, OUTSIDE CI
# benches/curves.py reads the waveforms that the benches of benches/curves.toml write into their
# run folders, and draws doc/figures/curves_*.png. Old runs are removed first, so that no plot
# is drawn from the data of an earlier run.
curves: seq gds
	rm -rf build/curves/corners build/curves/typical
	@status=0; \
	signoff sim benches/curves.toml pulse rest --corner tt,ss_cold,ff_hot -j $(JOBS) \
	  --out build/curves/corners || status=1; \
	signoff sim benches/curves.toml enc wakeup supply --corner tt -j $(JOBS) \
	  --out build/curves/typical || status=1; \
	if [ $$status = 0 ]; then \
	  $(PYTHON) benches/curves.py build/curves doc/figures > build/curves/figures.txt || status=1; \
	  cat build/curves/figures.txt; \
	fi; exit $$status

# MODEL RECORDS, OUTSIDE CI
# Each record reads the parameter files that one model bench run leaves in MODEL_RUN.
MODEL_CORNERS ?= tt,ss_cold,ff_hot
MODEL_RUN ?= build/model
RECORDS := linearity detector spectrum train

model-run: seq gds
	signoff sim signoff/norsa.toml model --corner $(MODEL_CORNERS) -j $(JOBS) --out $(MODEL_RUN)

records: model-run
	@status=0; for record in $(RECORDS); do \
	  echo "record $$record"; \
	  $(PYTHON) records/$$record.py $(MODEL_RUN) doc/model_$$record.png || status=1; \
	done; exit $$status

# CI
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: seq gds
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build spec
