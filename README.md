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
            Cf (100 fF)                        C1 || R1
 vin ---+----||----+              x ---+--------||-------+
  |     +---Mf-----+ csa               |                 |
 PIN    |          |----||--- x -------+--[ two-stage ]--+-- o --R2--+--R3--+-- sh --[pfet]-- vout
 2 pF   +-[M1 folded cascode]   16 Cf   |  [ Miller  ]        C2     C3       follower    2 pF
 IL     |          |----Mc----(x16)    vrep (replica of the input branch)
        +--- vgf: replica diode of Mf units, source at vrep, native follower
 norsa_bias: beta multiplier, start-up, filtered unit lines    norsa_seq: pd, clk -> rst, ready
```

## Results

All figures come from the last whole `signoff run signoff/norsa.toml`, on the schematic
netlists with estimated wire loads (nothing is extracted yet). The corners are tt (1.80 V, 27 C),
ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C,
resistors and capacitors low).

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain_2fc (mV/fC) | 24 to 36 | 29.07 | 25.99 | 32.74 |
| gain_15fc (mV/fC) | 24 to 36 | 30.53 | 27.15 | 34.39 |
| peaking_tt (ns) | 475 to 525 | 494.8 | | |
| peaking (ns) | 325 to 675 | 494.8 | 607.3 | 393.9 |
| undershoot at 10 nA (% of peak) | at most 1 | 0.0007 | 0.0007 | 0.0006 |
| undershoot_1na, the project's own row (% of peak) | at most 1 | 0.137 | 0.091 | 0.223 |
| enc, an estimate from .noise (e- rms) | at most 350, stretch 250 | 229.9 | 231.7 | 234.4 |
| baseline_sigma, 40 samples (mV rms) | at most 10 | | 9.11 | |
| active_power (uW) | at most 150 | 145.8 | | |
| powerdown_current (nA) | at most 200 | | | 56.2 |
| wake (us) | at most 20 | 15.90 | 15.90 | 15.90 |
| csa_stability (deg) | at least 60 | 94.5 | 95.6 | 93.8 |
| shaper_stability (deg) | at least 60 | 67.7 | 71.2 | 64.0 |
| bias_startup (us) | at most 5 | 0 | 0 | 0 |

The wake-up figure is the time to `ready`, since the output had settled within 5 mV before it
at both leakages (11.8 us and 13.1 us at tt). The reference settles within 2% 8.7 to 8.9 us into
the 10 us supply ramp, before the ramp ends, so bias_startup reads 0.

The model, the sequencer's bench and reset test and its flow are not built yet. They stand in
`signoff/pending` with every other open item, so the run ends in SIGNOFF OPEN, not SIGNOFF PASS.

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

The project needs these tools on the path:

- `signoff`, the project's sign-off command. It simulates the benches at every corner, holds
  each figure to the limits in `signoff/norsa.limits.toml` and plants the faults. Its last line
  is the verdict, and only SIGNOFF PASS is signed off.
- ngspice with its XSPICE code models and the Icarus co-simulation library, and Icarus Verilog.
- Python 3 with pytest, and make.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and the top level `norsa.spice` |
| rtl/ | the wake-up sequencer |
| layout/ | the drawn core's klayout.db script (`make gds`) and the script of its picture (`make layout-png`) |
| benches/ | ngspice testbenches, the detector model, the loop-gain and linearity scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | design notes and the design review |
