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
 norsa_bias: beta multiplier, start-up, filtered unit lines    norsa_seq: pd, clk -> rst_core, rst, ready, blf
 norsa_blh: vout against vbl (norsa_vbl, 0.4 VDDA) -> current into x, fast while blf is high
```

## Getting started

On a fresh machine with the tools listed under Building and testing, one command installs the
Python packages into a venv and runs every test, the sign-off included:

```
bash .ci/run
```

The channel's main job, the whole channel at typical with every block on transistors and the
core extracted, runs with one command and prints each bench's figures (the run folders go to
build/typical):

```
make typical
```

It takes about 2 min on 8 cores. Its exit status is signoff's, so it is non-zero while a row of
`signoff/pending` misses at tt (enc_10na today).
## Results

The figures below come from the whole `signoff run signoff/norsa.toml` of `.ci/run` on a fresh
clone of commit f43c14b with an empty HOME (run T4). The drawn core (norsa_core) is simulated
from Magic's extraction of its GDS in every bench, and the other blocks from their schematics
with estimated wire loads. The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, 0 C,
resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low).

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain_2fc (mV/fC) | 24 to 36 | 29.38 | 26.02 | 33.32 |
| gain_15fc (mV/fC) | 24 to 36 | 29.57 | 26.25 | 33.41 |
| peaking (ns), peaking_tt at tt | 325 to 675, 475 to 525 at tt | 508.8 | 631.1 | 402.2 |
| undershoot at 10 nA, deepest point within 20 us of the pulse (% of peak) | at most 1 | 0.065 | 0.059 | 0.077 |
| enc, an estimate from .noise (e- rms) | at most 350, stretch 250 | 214.7 | 217.5 | 217.2 |
| active_power (uW) | at most 150 | 143.3 | | |
| powerdown_current (nA) | at most 200 | | | 27.8 |
| wake (us) | at most 20 | 17.90 | 17.90 | 17.90 |
| csa_stability (deg) | at least 60 | 106.7 | 110.7 | 104.0 |
| shaper_stability (deg) | at least 60 | 86.6 | 92.9 | 81.0 |
| bias_startup, the later of two starts (us) | at most 5 | 0.45 | 0.53 | 0.38 |
| baseline_sigma, 40 mismatch samples (mV rms) | at most 10 | | 1.24 | |
| model_gain, model against transistors at 15 fC (%) | at most 3 | 0.41 | 0.17 | 0.68 |
| model_inl, stretch, from the model (% of 15 fC) | at most 0.5 | 0.289 | 0.236 | 0.308 |

| own row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| wake_sleep, after a long power-down, `pd` 0.1 of a period after an edge (us) | at most 20 | 17.90 | 17.90 | 17.90 |
| wake_sleep_mid, the same with `pd` mid-period (us) | at most 20 | 17.50 | 17.50 | 17.50 |
| wake_powerup, after a 1 us supply ramp (us) | at most 20 | 17.90 | 17.90 | 17.90 |
| wake_powerup_200us, after a 200 us ramp (us) | at most 20 | 17.90 | 17.90 | 17.90 |
| wake_powerup_1ms, after a 1 ms ramp (us) | at most 20 | 17.90 | 17.90 | 17.90 |
| undershoot_1na, deepest point within 20 us of the pulse (% of peak) | at most 1 | 0.029 | 0.026 | 0.030 |
| undershoot_1na_mismatch, deepest point within 20 us of the pulse, worst of 40 samples (% of peak) | at most 1 | | 0.699 | |
| ready_after_settle, least of 1 and 10 nA (us) | at least 0 | 2.93 | 2.56 | 3.28 |
| wake_mismatch, least of 40 samples and both channels (us) | at least 0 | | 1.70 | |
| wake_rest_held, rest level less vbl (mV) | within 5 | 0.91, 1.67 | 0.97, 1.79 | 1.03, 1.76 |
| wake_low_vddd_slow and _fast, VDDD 0.2 V low (us) | at most 20 | | 17.90 | 17.90 |
| wake_slow_clock, 0.9 MHz (us) | at most 20, pending at ff_hot | 19.89 | 19.89 | 57.68 |
| powerdown_low_vddd, VDDD 1.78 V (nA) | at most 200 | | | 47.0 |
| vrep_stability (deg) | at least 45 | 71.1 | 71.4 | 71.1 |
| vgf_stability (deg) | at least 45 | 74.8 | 73.8 | 83.4 |
| holder_stability (deg) | at least 45 | 71.0 | 67.0 | 75.1 |
| holder_fast_stability (deg) | at least 45 | 73.2 | 70.4 | 78.1 |
| holder_offset, 40 samples (mV², mean square) | at most 4 | | 2.20 | |
| baseline_leakage (mV) | within 3 | 0.76 | 0.82 | 0.73 |
| overload_recovery (us) | at most 10 | 3.24 | 3.89 | 2.72 |
| enc_10na, an estimate from .noise (e- rms) | at most 350, pending | 357.8 | 378.5 | 339.9 |
| rate_baseline (mV) | within 8 | -6.73 | -7.41 | -6.07 |
| rate_gain (%) | within 1 | -0.63 | -0.72 | -0.55 |
| rate_model (mV) | within 1 | -0.38 | -0.35 | -0.36 |
| gain_spread, stretch (%) | at most 1.5 | 3.80 | 4.19 | 3.01 |

- Run T4's verdict for norsa is SIGNOFF OPEN: spec 43 of 45 items passed, the misses being
  enc_10na and wake_slow_clock at ff_hot, and faults 5 of 6, the miss being missing_mc. All three
  stand in `signoff/pending`. The sequencer's and the flow's rows passed in the same run, and
  norsa_core gave SIGNOFF PASS. The whole `.ci/run` took 16.7 min on 8 cores with 120 min of user
  time; the sign-off's spec check took 873 s and its faults 84 s.
- Run T6, the `.ci/run` of commit 82de762 on a fresh clone with an empty HOME, has the netlists
  of run T4 and gave the same verdicts (exit 0). The figures compared (ENC, active power,
  power-down current, wake, ready_after_settle, wake_mismatch, the undershoot over mismatch,
  baseline_sigma and model_gain) agree with the tables to their last digit. On the machine of
  that run it took 31.3 min on 8 cores, over the aim of 30, with the spec check at 1580 s and the
  faults at 223 s.
- Run T7, the `.ci/run` of commit 1fc3fad on a fresh clone with an empty HOME, has the core
  with the switch row's nsdm redrawn and the netlists of run T4, and gave the same verdicts
  (exit 0). Every figure of the two tables above agrees with it to the digits printed, and
  norsa_core gave SIGNOFF PASS at 17,519 um2. It took 33.3 min on 8 cores, over the aim of 30,
  with the spec check at 1688 s and the faults at 226 s.
- wake_sleep and wake_sleep_mid wake the channel from the operating point of power-down, the
  state that a long sleep leaves, and the wake_powerup rows after both rails ramp from 0 V with
  `pd` high; each is judged against an enabled channel's rest level for some 60 us after `ready`
  (design notes, section Wake-up after a long power-down and after power-up). In the wake bench
  over the 40 mismatch samples the output is 2.43 and 1.72 mV rms off its sample's rest at
  `ready` (1 and 10 nA) and within 4.79 and 4.52 mV of it after `ready`.
- At six of the twelve crossings of the supply and temperature ends the wake-up misses 20 us in
  some cases: at ss with 1.98 V and 70 C in all of them, at ss with 1.98 V and 0 C and with
  1.62 V and 70 C after a long power-down, at ff with 1.98 V and 70 C and resistors high after a
  long power-down at 10 nA, and in the wake bench at ff with 1.62 V and 0 C at 10 nA and at ss
  with 1.62 V and 0 C and resistors low at 1 nA (run H of the design notes). The crossings are
  outside CI (`make crossings`), and the misses stand in `signoff/pending` as wake_crossings.
- The worst undershoot at 1 nA over mismatch is 0.70%. The design notes give the earlier runs
  that the holder's attempts were judged by.

enc_10na and wake_slow_clock at ff_hot are missed and stand in `signoff/pending` with the other
open items. The drawn core is 17,519 um2, and its picture is doc/norsa_core_layout.png (`make
layout-png`).

## Baseline holder

The replica's level-shift loop has been replaced by a baseline holder, `spice/norsa_blh.spice`,
which sets the current into `x` so that `vout` rests at `vbl`, 0.4 of VDDA from
`spice/norsa_vbl.spice`, where the channel before it moved some 200 mV from 1 to 10 nA. A
working transconductor at a constant nA tail holds the baseline with a loop near 1.2 kHz. A
second, fast one runs the loop near 100 kHz from the fall of `rst` to `ready`, when `blf` is
high. While `rst` is high both are zeroed against each other, so that the fast loop leaves the
output where the working loop holds it. The gates that store that zero are held at `vbl` in
power-down and until the core's switches open, and the working pair's mirrors are charged with
six times the boost's current in that time, so the zeroing starts from the same state after any
power-down and after power-up. The design notes (sections Wake-up over mismatch and Wake-up
after a long power-down and after power-up) give the hand-over, the runs behind its figures and
every attempt on the wake-up.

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
The analog top level (`spice/norsa.spice`) takes `pd` and the sequencer's `rst_core`, `rst` and
`blf`; the sequencer is `rtl/norsa_seq.sv`. The benches that hold the channel enabled tie
`rst_core` and `rst` low together.

## Sequencer

The sequencer runs on VDDD from `clk`. A fall of `pd` is retimed by two flip-flops, and the
count that follows releases the core's switches with `rst_core`, then Mf and the holder with
`rst`, and then raises `ready`. Every output is a flip-flop, reset at once while `pd` is high.

| port | direction | in power-down | function |
|---|---|---|---|
| clk | input | | clock, 1 MHz |
| pd | input | | power-down, asynchronous reset of every register |
| rst_core | output | high | falls on the 5th clock edge after `pd` falls (2 of synchronisation, CORE_CYCLES = 3) and opens the seventeen reset switches of the drawn core |
| rst | output | high | falls on the 9th clock edge after `pd` falls (RST_CYCLES = 7) and opens the hold switch across Mf, the filter bypasses, the `vgf` boost and the holder's preset |
| ready | output | low | rises 9 edges after `rst` falls (READY_CYCLES = 9) |
| blf | output | low | high from the edge on which `rst` falls to the edge on which `ready` rises |

`ready` still rises on the 18th edge after `pd` falls. `blf` lets the baseline holder run its
loop fast after the reset. The wake bench runs the sequencer in d_cosim through
`rtl/tb/norsa_seq_cosim.sv` (`make seq`), whose input vector is [clk_d pd_d] and whose output
vector is [rst_core_d rst_d ready_d blf_d].

## Building and testing

The test command is `make test`. It runs the pytest tests and then `signoff run` on every
configuration in `signoff/`. `.ci/run` installs what these use and calls it with a fresh Python
environment. While designing, `make bench BENCH=gain CORNER=tt` runs one bench at one corner.
`make linearity` runs the channel with six charges from 0.5 to 15 fC and prints the integral
nonlinearity at each corner of `LINEARITY_CORNERS` (tt by default). It stays outside CI, because
its configuration is `benches/linearity.toml`, and the design notes record its results.
`make crossings` runs every bench but the mismatch runs at six crossings of the specified ranges,
and the wake bench and wake_sleep at all twelve crossings of the supply and temperature ends with
tt, ss and ff transistors, also outside CI. `make gds` draws the core into
build/gds/norsa_core.gds, which every sign-off run extracts. It stops instead, and names the
places, where nsdm or psdm encloses a diffusion or tap by less than the kit's 0.125 um (rules
n/psdm.5a and 5b): Magic, which runs the core's DRC in signoff, does not check the drawn
implants.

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
