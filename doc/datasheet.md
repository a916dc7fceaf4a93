# NORSA charge-sensitive readout macro

NORSA is a one-channel readout macro on SKY130 for the silicon PIN diode of a wearable
radiation dosimeter badge. It turns the charge of each hit into a shaped voltage pulse of about
30 mV/fC that peaks 500 ns after the charge arrives, with an equivalent noise charge of about
215 electrons on a 2 pF detector. It runs from 1.62 to 1.98 V over 0 to 70 C, takes up to
10 nA of detector leakage without a trim, and draws 143 uW. A baseline holder keeps the output's
rest level at 0.4 of VDDA whatever the leakage. A power-down pin stops every analog current, and
a small sequencer on the digital rail raises `ready` after the wake-up.

The charge amplifier is a folded cascode with a pfet input, reset by compensated nonlinear
pole-zero cancellation. A triode nfet Mf across the feedback capacitor Cf discharges it
continuously, and sixteen copies of the pair (Mc across Cc) sit on the same gate bias and see
the same drain-source voltage. The copies inject sixteen times the input charge into the
virtual ground of the shaper, so the zero they make cancels the pole of Mf at any leakage, and
with it the nonlinearity of the triode device. The shaper is a CR-RC² network around one
two-stage Miller amplifier, and a pfet source follower drives the output.

```
              Cf 250 fF, Mf
          +-----||-----+
          +-----Mf-----+                     R1 || C1
 vin o----+--[ folded  ]-- csa --+           +---||---+
   |         [ cascode ]         |  16 x Cc  |        |
 PIN diode                       +--||--+-- x --[ Miller ]--+-- o --[ R2 C2 R3 C3 ]-- sh --[ pfet ]--o vout
   |                             +--Mc--+   (vrep)                                   follower   2 pF
 return          Mf, Mc: gates at vgf, from a replica of the input branch (norsa_replica)
                 norsa_bias: beta multiplier with start-up      norsa_seq: pd, clk -> rst, ready, blf
                 norsa_blh: holds vout at vbl (norsa_vbl, 0.4 VDDA) with a current into x
```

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

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDA | 1.62 | 1.80 | 1.98 | V |
| VDDD, below VDDA by at most | | | 0.2 | V |
| temperature | 0 | 27 | 70 | C |
| detector capacitance | | 2 | | pF |
| detector leakage, into vin | 0 | 1 | 10 | nA |
| input charge, holes | 0.5 | | 15 | fC |
| clk frequency | 0.9 | 1 | 1.0 | MHz |
| load on vout | | | 2 | pF |

## Electrical characteristics

Minimum and maximum are the extremes over the three corners of the sign-off, and typical is tt.

| corner | process | VDDA | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_cold | slow | 1.62 V | 0 C | high |
| ff_hot | fast | 1.98 V | 70 C | low |

The source column says what was simulated. "Extracted" means the whole channel on transistors
with the core (amplifier, Cf, Mf, Cc, Mc and the reset switches) from Magic's extraction of its
drawn layout, and the other blocks from their schematics with estimated wire loads. The
sign-off table labels these figures "on the schematic", because the channel's configuration is
of kind models, while its netlists hold the extracted core. "Model" means the Python model with
its parameters from block runs at the same corner. Unless a row says otherwise, the figures come
from run T4, the whole `signoff run signoff/norsa.toml` of `.ci/run` on commit f43c14b, which
the README's tables give; the output baseline and the largest output are read from the logs of
its wake and gain benches. Rows marked `make curves` come from `make curves JOBS=2` on the
holder before its fast loop was zeroed against the working loop, and have not been rerun. The
detector is returned to VSSA in every run.

| parameter | condition | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| peak gain | 2 fC, 1 nA | 26.02 | 29.38 | 33.32 | 24 to 36 | mV/fC | extracted |
| peak gain | 15 fC, 1 nA | 26.25 | 29.57 | 33.41 | 24 to 36 | mV/fC | extracted |
| peak gain, largest over smallest less one | 2 and 15 fC, 1 and 10 nA | 3.01 | 3.80 | 4.19 | 1.5 (goal) | % | extracted |
| peaking time | 2 fC, 1 nA | 402.2 | 508.8 | 631.1 | 475 to 525 at tt, 325 to 675 | ns | extracted |
| undershoot after 15 fC, deepest point within 20 us of the pulse | 10 nA | 0.059 | 0.065 | 0.077 | 1 | % of peak | extracted |
| undershoot after 15 fC, deepest point within 20 us of the pulse | 1 nA | 0.026 | 0.029 | 0.030 | 1 | % of peak | extracted |
| undershoot after 15 fC, deepest point within 20 us of the pulse, worst of 40 mismatch samples | 1 nA, ss_cold | | | 0.70 | 1 (own) | % of peak | extracted |
| recovery within 5 mV of rest after 150 fC | 1 nA | 2.72 | 3.24 | 3.89 | 10 (own) | us | extracted |
| positive tail 2 us after 15 fC | 1 nA | 1.41 | 1.46 | 1.54 | | % of charge | model |
| integral nonlinearity | 0.5 to 15 fC, 1 nA | 0.236 | 0.289 | 0.308 | 0.5 (goal) | % of 15 fC | model |
| model peak gain against the transistors | 15 fC, 1 nA | 0.17 | 0.41 | 0.68 | 3 | % | model and extracted |
| ENC, an estimate from .noise | 2 pF, 1 nA | 214.7 | 214.7 | 217.5 | 350, 250 (goal) | e- rms | extracted |
| ENC, an estimate from .noise | 2 pF, 10 nA | 339.9 | 357.8 | 378.5 | 350 (own), missed | e- rms | extracted |
| ENC, an estimate from .noise | 1 pF and 4 pF, 1 nA, tt | | 178.4, 296.0 | | | e- rms | extracted, `make curves` |
| output baseline, 0.4 of VDDA and the holder's offset | 1 nA | 648.9 | 721.0 | 793.4 | | mV | extracted |
| output baseline dispersion, 40 mismatch samples | 1 nA, ss_cold | | | 1.24 | 10 | mV rms | extracted |
| output baseline less `vbl`, rms of 40 mismatch samples | 1 nA, ss_cold | | | 1.48 | 2 (own) | mV | extracted |
| output baseline at 10 nA less at 1 nA | | 0.73 | 0.76 | 0.82 | within 3 (own) | mV | extracted |
| output baseline under 15 fC at 100 kHz, at equilibrium less at rest | 1 nA | -7.41 | -6.73 | -6.07 | within 8 (own) | mV | model |
| largest output | 15 fC, 1 nA | 1.043 | 1.164 | 1.294 | | V | extracted |
| active power | tt | | 143.3 | | 150 | uW | extracted |
| VDDA current in power-down | ff_hot | | | 27.8 | 200 | nA | extracted |
| VDDA current in power-down | ff_hot, VDDD 1.78 V | | | 47.0 | 200 | nA | extracted |
| `pd` falling to the output within 5 mV of rest and `ready` | 1 and 10 nA | 17.90 | 17.90 | 17.90 | 20 | us | extracted |
| output within 5 mV of rest before `ready` by | 1 and 10 nA | 2.56 | 2.93 | 3.28 | 0 (own) | us | extracted |
| the same, least of 40 mismatch samples | 1 and 10 nA, ss_cold | | 1.70 | | 0 (own) | us | extracted |
| `pd` falling to `ready` at 0.9 MHz | 1 and 10 nA | 19.89 | 19.89 | 57.68 | 20 (own), missed at ff_hot | us | extracted |
| `pd` falling to the output within 5 mV of rest and `ready`, after a long power-down | 1 and 10 nA, `pd` 0.1 of a period after an edge | 17.90 | 17.90 | 17.90 | 20 (own) | us | extracted |
| the same, `pd` mid-period | 1 and 10 nA | 17.50 | 17.50 | 17.50 | 20 (own) | us | extracted |
| the same, after a supply ramp with `pd` high | 1 us, 200 us and 1 ms, 1 and 10 nA | 17.90 | 17.90 | 17.90 | 20 (own) | us | extracted |
| bias start-up, from `pd` falling and from a 1 us supply ramp | | 0.38 | 0.45 | 0.53 | 5 | us | extracted |
| supply to output, detector returned to VSSA | 1 kHz, 100 kHz, 1 MHz, tt | | -1.6, 28.8, 36.2 | | | dB | extracted, `make curves` |
| supply to output, detector returned to VDDA | 1 kHz, 100 kHz, 1 MHz, tt | | -2.9, 1.2, 3.3 | | | dB | extracted, `make curves` |
| phase margin, charge amplifier | | 104.0 | 106.7 | 110.7 | 60 | deg | extracted |
| phase margin, shaper amplifier | | 81.0 | 86.6 | 92.9 | 60 | deg | extracted |
| phase margin, replica loops | vrep, vgf | 71.1 | | 83.4 | 45 (own) | deg | extracted |
| phase margin, baseline holder, working and fast | | 67.0, 70.4 | 71.0, 73.2 | 75.1, 78.1 | 45 (own) | deg | extracted |

The sequencer is judged once, with no analog corner.

| parameter | value | limit | run |
|---|---|---|---|
| self-checking bench failures, RTL | 0 of 201,631 checks | 0 | `sequencer` bench |
| unknown outputs after `pd` in Icarus | 0 | 0 | `sequencer` bench |
| routing and DRC violations, stock flow on sky130hd | 0 | 0 | `flow` bench |
| worst setup slack, slow and fast corners, 5% derate | 991.5 ns | 0 or more | `flow` bench |
| worst hold slack, slow and fast corners, 5% derate | 0.211 ns | 0 or more | `flow` bench |
| self-checking bench failures, routed gate netlist | 0 | 0 | `flow` bench |

## Curves

Every curve is drawn by `make curves` from transistor runs with the extracted core, except the
layout, which `make layout-png` draws from the GDS.

![Output pulse at 2 and 15 fC at the three corners](figures/curves_pulse.png)

![Peak gain against charge](figures/curves_gain.png)

![ENC against detector capacitance](figures/curves_enc.png)

![Output baseline against leakage](figures/curves_baseline.png)

![Wake-up from pd to ready at 1 and 10 nA](figures/curves_wake.png)

![Supply to output, detector returned to VSSA and to VDDA](figures/curves_supply.png)

![Layout of the core](norsa_core_layout.png)

The model's records (`make records`) draw three more curves from the model with its parameters
from the model bench at each corner: the integral nonlinearity over 30 charges, the gain and
ENC against detector capacitance, and a pulse-height spectrum of 100,000 events at 5 kHz (a
59.54 keV line over a continuum, 2.03 keV FWHM with pile-up and tail).

![Model: integral nonlinearity](model_linearity.png)

![Model: gain and ENC against detector capacitance](model_detector.png)

![Model: pulse-height spectrum](model_spectrum.png)

The core is 17,519 um². Cf and the sixteen Cc units form one common-centroid array of MIM
capacitors, and Mf and the sixteen Mc one array of nfet_01v8_lvt devices beside it.

## Wake-up

| event | time after `pd` falls at 1 MHz |
|---|---|
| release synchronised | 2 clocks |
| `rst_core` falls, the seventeen reset switches of the core open | 5 clocks |
| `rst` falls, the hold switch across Mf opens and the holder leaves its preset | 9 clocks |
| `ready` rises | 18 clocks, 17.90 us in the benches |

`blf` is high from the fall of `rst` to the rise of `ready` and runs the baseline holder's fast
loop. `CORE_CYCLES`, `RST_CYCLES` and `READY_CYCLES` (3, 7 and 9) are parameters of
`rtl/norsa_seq.sv`. A rise of `pd` at any time stops every analog current and returns the
sequencer to reset at once, without a clock. While `rst_core` is high the reset switches short
Mf and every Mc, so `vin`, `csa` and `x` charge quickly to their working levels. Between the two
falls the hold switch keeps Mf shorted while `x` is free, so the shaper leaves the reset linear,
and the holder zeroes its fast loop against its working loop. The holder's stored gates are held
at `vbl` in power-down and until `rst_core` falls, and the mirrors of its working pair are
charged with six times the boost's current in that time, so the zeroing starts from the same
state however long the channel slept and however slowly the supply rose.

## Application notes

### Detector connection

- The diode's anode goes to `vin`, so that holes and the leakage flow into the pin, and its
  cathode goes to a positive bias. `vin` rests between 0.64 V (ss_cold) and 1.14 V (ff_hot).
- Return the cathode to VDDA, or to a bias filtered against VDDA, rather than to ground. M1's
  source is on VDDA, so any ripple between VDDA and the detector's return reaches the input as
  a charge of C_det times the ripple, and the channel shapes it as a signal. With the return on
  VSSA, VDDA reaches `vout` with a gain of 38.6 dB near 500 kHz (`make curves`, tt), so a ripple of 8 uV there
  gives as much output as 150 electrons. With the return on VDDA the peak gain is 5.6 dB, and
  the same output needs 0.4 mV of ripple. Below about 100 Hz both connections give -7.9 dB,
  because the holder keeps `vout` at `vbl`, which is 0.4 of VDDA.
- Keep `vin` short and away from `vout`, `clk` and `ready`. Coupling from `vout` feeds the
  pulse back as charge, so 1 fF and a 0.4 V pulse add 0.4 fC.
- The polarity is fixed. A detector that gives electrons to `vin` is not served.

### Power-up

`pd` must be held high while VDDA and VDDD ramp and until both are in range, because it is the
sequencer's only reset. VDDD must stay within 0.2 V of VDDA. Once `pd` falls, the channel
needs no further control, and pulses are valid from the rise of `ready`.

### Baseline and leakage

The copies put sixteen times the detector's leakage into the shaper's virtual ground, which
would lift the output by about 23 mV/nA. The baseline holder (norsa_blh) takes it out: it
compares `vout` with `vbl`, 0.4 of VDDA from a divider of matched resistors (norsa_vbl), and
sets a current of 0.2 to 1.0 uA into the shaper's input so that `vout` rests at `vbl` plus an
offset of about 1.2 mV. From 1 to 10 nA the baseline moves by 0.87 to 1.04 mV over the three
corners, so a fixed threshold above it holds its charge. The holder answers the slow tail of a
pulse, so the baseline dips again some tens of us after it, deeper than the undershoot rows,
which read the first 20 us.

In the table, S is run S, the `.ci/run` on commit 66159b3; the holder's changes since then act
only while `rsw` is high, from power-down to the fall of `rst_core`. M is the model bench.

| holder figure | value | run |
|---|---|---|
| `vbl` | 0.648, 0.720 and 0.792 V at ss_cold, tt and ff_hot | S |
| working loop | crosses over near 1.4 to 1.6 kHz, time constant about 110 us | S |
| fast loop, while `blf` is high after the reset | crosses over near 100 to 120 kHz, with a zero near 200 kHz from 13 kohm in series with the integrator | S |
| rise of its input under a pulse | 0.9 to 1.9 mV/us; a fall is followed at once | M, the model bench before the fast loop's zero |
| after 150 fC, back within 5 mV of rest | 2.7 to 3.9 us | S |
| under 15 fC at 100 kHz | the tenth pulse 0.55 to 0.72% low, the baseline 2.7 to 3.0 mV low; 6.1 to 7.4 mV low at equilibrium, from the model | S |

- The holder's input stage lets its input rise only at about 1 mV/us, so a pulse lifts it by a
  few mV and the holder does not hold the average of a pulse train; it answers a fall of the
  output at once.
- In power-down the holder draws nothing and its integrator rests at VSSA. While `rst` is high
  the integrator is held at a preset current, and the fast loop is zeroed against the working
  loop, so that from the fall of `rst` to `ready` it brings the output to the level that the
  working loop holds. At `ready` the holder hands over to its working loop.
- Over the 40 mismatch samples at ss_cold (run T4) every sample wakes settled in both
  channels, the output within 5 mV of its rest level at least 1.70 us before `ready`. The error
  at `ready` is 2.43 and 1.72 mV rms (1 and 10 nA), and the largest error in the 40 us after
  `ready` is 4.79 and 4.52 mV.
- At 20 nA, twice the specified leakage, no pulse was run.

Each Mc is drawn 2.5% wider than Mf, so that the pole-zero ratio holds over mismatch at 1 nA.
This leaves a small positive tail at 1 nA (1.4% of the charge 2 us after the pulse, from the
model), which decays with the slow reset pole of low leakage and lifts a pulse that follows
closely by a fraction of a percent.

## Not met or not measured

- At the slowest clock of 0.9 MHz at ff_hot the output is 2.5 mV off rest at `ready` and then
  moves 5.5 and 5.8 mV from it (1 and 10 nA), so the wake-up misses 20 us there (57.68 us,
  run T4). At 1 MHz ff_hot meets, within 4.7 mV after `ready`.
- At six of the twelve crossings of 1.62 and 1.98 V with 0 and 70 C for tt, ss and ff
  transistors, outside CI, the wake-up misses 20 us in some cases: at ss, 1.98 V, 70 C in all
  of them (the output up to 12.3 mV from rest after `ready`), at ss, 1.98 V, 0 C and ss, 1.62 V,
  70 C after a long power-down, at ff, 1.98 V, 70 C with resistors high after a long power-down
  at 10 nA, and in the wake bench at ff, 1.62 V, 0 C at 10 nA and at ss, 1.62 V, 0 C with
  resistors low at 1 nA. The long nA stacks on the unit lines and the gate bias's boost at the
  end of the reset are the causes traced so far (design notes, section Wake-up after a long
  power-down and after power-up, run H). The wake-up after a supply ramp was not run at the
  crossings with these netlists.
- The ENC at 10 nA is 339.9 to 378.5 e- against the project's own 350 e-; the feedback device's
  noise in the kit model is 1.7 times 2qI at 10 nA.

- The goal of 1.5% on the spread of the peak gain over charge and leakage is missed (3.00 to
  4.16% at the three corners, the whole run of `.ci/run`). The follower's gain changes with the output level, and the 2.5% wider Mc leaves a
  positive tail at 10 nA that adds to the peak.
- The planted fault missing_mc (one Mc too few) is not caught by the channel's benches, because
  at 10 nA the tail it leaves merges into the pulse. LVS of the core refuses that layout.
- Mismatch is run at ss_cold only, as specified. The present design has no mismatch run at tt
  or ff_hot.
- The ENC is an estimate from .noise. ngspice has no noise in transient analysis, and the
  detector's shot noise is injected as an explicit source.
- Pulses at 20 nA, pulses above 15 fC and temperatures outside 0 to 70 C were not run. Detector
  capacitances other than 2 pF were run on transistors for the ENC alone, and the gain at 1 to
  4 pF comes from the model (`make records`), which gives 23.5 mV/fC at 4 pF and ss_cold.
