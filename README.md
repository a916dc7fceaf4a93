# NORSA

NORSA is a charge-sensitive readout macro on SKY130 for the silicon PIN diode of a wearable
radiation dosimeter badge. It reads the diode with a folded-cascode charge amplifier whose reset
is a compensated nonlinear pole-zero cancellation: a triode nfet Mf across the feedback capacitor
Cf, and sixteen copies Mc across sixteen copies of Cf, all on one replica-derived gate bias. The
copies inject sixteen times the input charge into the virtual ground of a CR-RC² shaper built
around one two-stage Miller amplifier, so the zero cancels the pole of Mf and its nonlinearity at
any leakage. A source follower drives the 2 pF output. A beta-multiplier bias feeds every block,
and a small sequencer on its own rail brings the channel out of power-down and raises `ready`.

```
            Cf (250 fF)                        C1 || R1
 vin ---+----||----+              x ---+--------||-------+
  |     +---Mf-----+ csa               |                 |
 PIN    |          |----||--- x -------+--[ two-stage ]--+-- o --R2--+--R3--+-- sh --[pfet]-- vout
 2 pF   +-[M1 folded cascode]   16 Cf   |  [ Miller  ]        C2     C3       follower    2 pF
 IL     |          |----Mc----(x16)    vrep (replica of the input branch)
        +--- vgf: replica diode of Mf units, source at vrep, native follower
 norsa_bias: beta multiplier, start-up, filtered unit lines    norsa_seq: pd, clk -> rst, ready, blf
```

## Results

All figures come from the whole `signoff run signoff/norsa.toml` and `signoff run
signoff/norsa_core.toml` that `.ci/run` made on a fresh clone of commit 349353d, the channel
with the baseline holder. Both ended in SIGNOFF FAIL. The drawn core (norsa_core) is simulated
from Magic's extraction of its GDS in every bench, and the other blocks from their schematics
with estimated wire loads. The model's figures come from the model bench in the same run. The
corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and
ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low).

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain_2fc (mV/fC) | 24 to 36 | 29.34 | 25.99 | 33.27 |
| gain_15fc (mV/fC) | 24 to 36 | 29.52 | 26.22 | 33.36 |
| peaking_tt (ns) | 475 to 525 | 508.8 |  |  |
| peaking (ns) | 325 to 675 | 508.8 | 631.2 | 402.1 |
| undershoot at 10 nA (% of peak) | at most 1 | 0.555 | 0.663 | 0.458 |
| enc, an estimate from .noise (e- rms) | at most 350, stretch 250 | 217.9 | 221.9 | 219.4 |
| baseline_sigma, 40 samples (mV rms) | at most 10 | | 1.72 | |
| active_power (uW) | at most 150 | 143.4 |  |  |
| powerdown_current (nA) | at most 200 |  |  | 97.1 |
| wake (us) | at most 20 | 37.13 | 32.19 | 50.30 |
| csa_stability (deg) | at least 60 | 106.8 | 110.7 | 104.0 |
| shaper_stability (deg) | at least 60 | 86.6 | 92.9 | 81.0 |
| bias_startup, the later of two starts (us) | at most 5 | 0.46 | 0.61 | 0.38 |
| model_gain, model against transistors at 15 fC (%) | at most 3 | 1.24 | no value | 1.87 |
| model_inl, stretch, from the model (% of 15 fC) | at most 0.5 | 0.516 | no value | 0.606 |
| sequencer_bench, failures | 0 | 0 | | |
| sequencer_reset, unknown outputs | 0 | 0 | | |
| sequencer_violations, stock flow | 0 | 0 | | |
| sequencer_setup, slow and fast, 5% derate (ns) | at least 0 | 991.4 | | |
| sequencer_hold, slow and fast, 5% derate (ns) | at least 0 | 0.198 | | |
| core_stability, core alone (deg) | at least 60 | no value | no value | no value |

The sequencer's rows are judged once, with no analog corner, and the flow sets its own slow and
fast Liberty corners. The model bench gave no value at ss_cold, because its long train of the
holder had not settled. core_stability gave no value in that run, because benches/core.sp did not
include the holder's leaves. With that fixed, `signoff sim signoff/norsa_core.toml core --corner
tt` gives 106.75 degrees. The project's own rows, on the same runs:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| undershoot_1na (% of peak) | at most 1 | 0.671 | 0.792 | 0.547 |
| undershoot_1na_mismatch, worst of 40 samples (% of peak) | at most 1 | | 1.03 | |
| ready_after_settle, least of 1 and 10 nA (us) | at least 0 | -19.23 | -14.29 | -32.40 |
| wake_low_vddd_slow and _fast, VDDD 0.2 V low (us) | at most 20 | | 32.18 | 50.30 |
| wake_slow_clock, 0.9 MHz (us) | at most 20 | | 21.70 | |
| powerdown_low_vddd, VDDD 1.78 V (nA) | at most 200 | | | 109.9 |
| vrep_stability (deg) | at least 45 | 71.1 | 71.4 | 71.1 |
| vgf_stability (deg) | at least 45 | 74.8 | 73.8 | 83.4 |
| holder_stability (deg) | at least 45 | 54.8 | 50.5 | 59.7 |
| holder_fast_stability (deg) | at least 45 | 56.5 | 57.6 | 57.7 |
| baseline_leakage (mV) | within 3 | 0.95 | 1.04 | 0.88 |
| holder_offset, mean square over 40 samples (mV²) | at most 4 | | 2.49 | |
| overload_recovery (us) | at most 10 | 18.0 | 18.0 | 18.0 |
| enc_10na, an estimate from .noise (e- rms) | at most 350 | 364.3 | 387.5 | 344.5 |
| rate_baseline (mV) | within 8 | -19.33 | no value | -9.28 |
| rate_gain (%) | within 1 | -1.40 | no value | -1.18 |
| rate_model (mV) | within 1 | -15.48 | no value | -3.53 |
| gain_spread, stretch (%) | at most 1.5 | 3.86 | 4.26 | 3.09 |
| sequencer_gates, bench failures on the routed netlist | 0 | 0 | | |
| csa_x_coupling, from the extraction (fF) | at most 16 | 13.76 | | |

The wake rows miss because the holder's hand-over at `ready` moves the output by 5 to 10 mV
after it. The undershoot, overload and rate rows lost margin or miss with the holder's faster
working loop. The design notes (section Baseline holder) give the causes and the attempts. The
drawn core is 17,519 um2, and its picture is doc/norsa_core_layout.png (`make layout-png`). The
datasheet (doc/datasheet.md) gives the channel before the holder, from the earlier whole run
that its tables name.

## Baseline holder

The replica's level-shift loop has been replaced by a baseline holder, `spice/norsa_blh.spice`,
which sets the current into `x` so that `vout` rests at `vbl`, 0.4 of VDDA from
`spice/norsa_vbl.spice`. It moves the baseline by 0.95 mV from 1 to 10 nA at tt (the gain bench
in the run above), where the channel before it moved 208 mV. Its hand-over from the fast to
the working mode at `ready` still moves the output by 5 to 10 mV for some 20 us, so the wake-up
rows are missed with it, the locked wake row among them. The design notes (section Baseline holder) give the holder's figures, the runs behind them and
every attempt on the hand-over, and `signoff/pending` lists what is open.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vin | input | analog | detector input, holes and leakage flow in |
| vout | output | analog | shaped pulse on a positive baseline, drives 2 pF |
| pd | input | VDDD | power-down; high stops every analog current and resets the sequencer |
| clk | input | VDDD | sequencer clock, 1 MHz |
| ready | output | VDDD | high once the output baseline has settled |
| vdda, vssa | supply | | 1.62 to 1.98 V |
| vddd, vssd | supply | | within 0.2 V of vdda |

`pd` must stay high until both rails are in range, because it is the sequencer's only reset.
The analog top level (`spice/norsa.spice`) takes `pd` and the sequencer's `rst` and `blf`; the sequencer
is `rtl/norsa_seq.sv`.

## Sequencer

The sequencer runs on VDDD from `clk`. A fall of `pd` is retimed by two flip-flops, and the
count that follows releases `rst` and then raises `ready`. Every output is a flip-flop, reset
at once while `pd` is high.

| port | direction | in power-down | function |
|---|---|---|---|
| clk | input | | clock, 1 MHz |
| pd | input | | power-down, asynchronous reset of every register |
| rst | output | high | falls on the 10th clock edge after `pd` falls (2 of synchronisation, RST_CYCLES = 8) |
| ready | output | low | rises 8 edges after `rst` falls (READY_CYCLES = 8) |
| blf | output | low | high from the edge on which `rst` falls to the edge on which `ready` rises |

`blf` lets the baseline holder run its loop fast after the reset. The wake benches run the sequencer in d_cosim through `rtl/tb/norsa_seq_cosim.sv`
(`make seq`), whose input vector is [clk_d pd_d] and whose output vector is
[rst_d ready_d blf_d].

## Building and testing

The test command is `make test`. It runs the pytest tests and then `signoff run` on every
configuration in `signoff/`. `.ci/run` installs what these use and calls it with a fresh Python
environment. While designing, `make bench BENCH=gain CORNER=tt` runs one bench at one corner.
`make linearity` runs the channel with six charges from 0.5 to 15 fC and prints the integral
nonlinearity at each corner of `LINEARITY_CORNERS` (tt by default). It stays outside CI, because
its configuration is `benches/linearity.toml`, and the design notes record its results.
`make crossings` runs every bench but the mismatch runs at the five crossings of the specified
ranges, also outside CI. `make gds` draws the core into build/gds/norsa_core.gds, which every
sign-off run extracts.

The datasheet (doc/datasheet.md) takes its curves from `make curves`, which runs the decks of
`benches/curves.toml` outside CI and draws doc/figures/curves_*.png with `benches/curves.py`.
`make records` runs the model bench at tt, ss_cold and ff_hot into build/model and then the
model's records in `records/`: the linearity sweep, gain and ENC against detector capacitance
from 1 to 4 pF, a pulse-height spectrum of 100,000 events, and the baseline under 15 fC at
100 kHz with the holder's response (doc/model_*.png). `make flow`
takes the sequencer through OpenROAD-flow-scripts into build/flow and prints its violations,
slacks and the failures of the self-checking bench on the routed netlist. CI runs the model,
sequencer and flow benches as part of `signoff run signoff/norsa.toml`.

The project needs these tools on the path:

- `signoff`, the project's sign-off command. It simulates the benches at every corner, holds
  each figure to the limits in `signoff/norsa.limits.toml` and plants the faults. Its last line
  is the verdict, and only SIGNOFF PASS is signed off.
- ngspice with its XSPICE code models and the Icarus co-simulation library, and Icarus Verilog.
- Magic and Netgen, which signoff runs for the core's DRC, LVS and extraction, and KLayout
  with its Python module (`$PYTHON_EXE`, or `python3` where that has it) for the layout script.
- OpenROAD-flow-scripts (`$FLOW_HOME`) with OpenROAD, Yosys and KLayout, for the sequencer's
  flow.
- Python 3 with pytest, numpy and matplotlib, and make. The command benches run the `python3`
  on the path, which needs numpy.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and the top level `norsa.spice` |
| rtl/ | the wake-up sequencer, and in rtl/tb/ its self-checking testbench, its reset test and the d_cosim wrapper of the wake benches |
| layout/ | the drawn core's klayout.db script (`make gds`) and the script of its picture (`make layout-png`) |
| benches/ | ngspice testbenches, the detector model, the loop-gain, coupling, linearity, model, sequencer, flow and curve scripts |
| model/ | the Python model of the channel, whose parameters come from the model bench |
| records/ | the model's records, which `make records` runs |
| flow/ | the sequencer's flow settings, constraints and final timing script |
| signoff/ | the sign-off configurations of the channel and of the drawn core, the locked limits, the pending list, and the crossings configuration that `make crossings` uses |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | the datasheet, the design notes, the design review, and the plots of the datasheet (doc/figures, `make curves`), of the model's records (`make records`) and of the core's layout (`make layout-png`) |
