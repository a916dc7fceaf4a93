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
 norsa_bias: beta multiplier, start-up, filtered unit lines    norsa_seq: pd, clk -> rst, ready
```

## Results

All figures come from the last whole `signoff run signoff/norsa.toml` and `signoff run
signoff/norsa_core.toml`. The drawn core (norsa_core) is simulated from Magic's extraction of
its GDS in every bench, and the other blocks from their schematics with estimated wire loads, so
each figure is of the channel with its core extracted. The corners are tt (1.80 V, 27 C),
ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C,
resistors and capacitors low).

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain_2fc (mV/fC) | 24 to 36 | 29.21 | 26.05 | 32.94 |
| gain_15fc (mV/fC) | 24 to 36 | 29.38 | 26.22 | 33.07 |
| peaking_tt (ns) | 475 to 525 | 508.0 | | |
| peaking (ns) | 325 to 675 | 508.0 | 629.2 | 401.8 |
| undershoot at 10 nA (% of peak) | at most 1 | 0.129 | 0.106 | 0.163 |
| enc, an estimate from .noise (e- rms) | at most 350, stretch 250 | 239.7 | 241.7 | 244.9 |
| baseline_sigma, 40 samples (mV rms) | at most 10 | | 3.96 | |
| active_power (uW) | at most 150 | 145.2 | | |
| powerdown_current (nA) | at most 200 | | | 27.0 |
| wake (us) | at most 20 | 17.90 | 17.90 | 17.90 |
| csa_stability (deg) | at least 60 | 106.3 | 110.0 | 103.5 |
| shaper_stability (deg) | at least 60 | 86.9 | 92.9 | 81.1 |
| bias_startup, the later of two starts (us) | at most 5 | 0.46 | 0.61 | 0.38 |
| core_stability, core alone (deg) | at least 60 | 106.3 | 110.0 | 103.5 |

The project's own rows, on the same runs:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| undershoot_1na (% of peak) | at most 1 | 0 | 0 | 0 |
| undershoot_1na_mismatch, worst of 40 samples (% of peak) | at most 1 | | 0.58 | |
| ready_after_settle, least of 1 and 10 nA (us) | at least 0 | 5.85 | 1.97 | 3.21 |
| wake_low_vddd_slow and _fast, VDDD 0.2 V low (us) | at most 20 | | 17.90 | 17.90 |
| powerdown_low_vddd, VDDD 1.78 V (nA) | at most 200 | | | 39.8 |
| vrep_stability (deg) | at least 45 | 70.4 | 70.6 | 70.4 |
| vgf_stability (deg) | at least 45 | 74.8 | 73.8 | 83.4 |
| shift_stability (deg) | at least 45 | 55.2 | 59.7 | 52.4 |
| csa_x_coupling, from the extraction (fF) | at most 16 | 13.7 | | |
| gain_spread, stretch (%) | at most 1.5 | 3.56 | 3.63 | 3.12 |

The wake-up figure is the time to `ready`, since the output settles within 5 mV before it at
every corner. The drawn core is 17,461 um2, and its picture is doc/norsa_core_layout.png
(`make layout-png`). The gain spread misses its stretch row, and ready_after_settle is missed
at one crossing of the ranges (ss, 1.62 V, 0 C, resistors and capacitors low) that CI does not
run. The model, the sequencer's bench, reset test and flow and the datasheet are not built yet.
These stand in `signoff/pending` with every other open item, so the channel's run ends in
SIGNOFF OPEN, not SIGNOFF PASS. The core's own configuration ends in SIGNOFF PASS.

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
The analog top level (`spice/norsa.spice`) takes `pd` and the sequencer's `rst`; the sequencer
is `rtl/norsa_seq.sv`.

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

The project needs these tools on the path:

- `signoff`, the project's sign-off command. It simulates the benches at every corner, holds
  each figure to the limits in `signoff/norsa.limits.toml` and plants the faults. Its last line
  is the verdict, and only SIGNOFF PASS is signed off.
- ngspice with its XSPICE code models and the Icarus co-simulation library, and Icarus Verilog.
- Magic and Netgen, which signoff runs for the core's DRC, LVS and extraction, and KLayout
  with its Python module (`$PYTHON_EXE`, or `python3` where that has it) for the layout script.
- Python 3 with pytest, and make.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and the top level `norsa.spice` |
| rtl/ | the wake-up sequencer |
| layout/ | the drawn core's klayout.db script (`make gds`) and the script of its picture (`make layout-png`) |
| benches/ | ngspice testbenches, the detector model, the loop-gain, coupling and linearity scripts |
| signoff/ | the sign-off configurations of the channel and of the drawn core, the locked limits, the pending list, and the crossings configuration that `make crossings` uses |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | design notes and the design review |
