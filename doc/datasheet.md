# NORSA charge-sensitive readout macro

NORSA is a one-channel readout macro on SKY130 for the silicon PIN diode of a wearable
radiation dosimeter badge. It turns the charge of each hit into a shaped voltage pulse of about
30 mV/fC that peaks 500 ns after the charge arrives, with an equivalent noise charge of about
240 electrons on a 2 pF detector. It runs from 1.62 to 1.98 V over 0 to 70 C, takes up to
10 nA of detector leakage without a trim, and draws 145 uW. A power-down pin stops every analog
current, and a small sequencer on the digital rail raises `ready` once the output has settled.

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
                 norsa_bias: beta multiplier with start-up      norsa_seq: pd, clk -> rst, ready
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
its parameters from block runs at the same corner. Unless a row names another run, the figure
comes from the whole `signoff run signoff/norsa.toml` of commit a3e908c, the channel before the
baseline holder. The detector is returned to VSSA in every run.

| parameter | condition | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| peak gain | 2 fC, 1 nA | 26.07 | 29.22 | 32.94 | 24 to 36 | mV/fC | extracted |
| peak gain | 15 fC, 1 nA | 26.26 | 29.40 | 33.07 | 24 to 36 | mV/fC | extracted |
| peak gain, largest over smallest less one | 2 and 15 fC, 1 and 10 nA | 3.93 | 4.59 | 4.78 | 1.5 (goal) | % | extracted |
| peaking time | 2 fC, 1 nA | 402.2 | 508.7 | 630.2 | 475 to 525 at tt, 325 to 675 | ns | extracted |
| undershoot after 15 fC | 10 nA | 0.020 | 0.029 | 0.035 | 1 | % of peak | extracted |
| undershoot after 15 fC | 1 nA | 0 | 0 | 0 | 1 | % of peak | extracted |
| undershoot after 15 fC, worst of 40 mismatch samples | 1 nA, ss_cold | | | 0.28 | 1 | % of peak | extracted |
| positive tail 2 us after 15 fC | 1 nA | 1.38 | 1.44 | 1.53 | | % of charge | model |
| integral nonlinearity | 0.5 to 15 fC, 1 nA | 0.153 | 0.173 | 0.176 | 0.5 (goal) | % of 15 fC | model |
| model peak gain against the transistors | 15 fC, 1 nA | 0.03 | 0.14 | 0.22 | 3 | % | model and extracted |
| ENC, an estimate from .noise | 2 pF, 1 nA | 239.8 | 239.8 | 245.0 | 350, 250 (goal) | e- rms | extracted |
| ENC, an estimate from .noise | 1 pF and 4 pF, 1 nA, tt | | 200.1, 326.6 | | | e- rms | extracted, `make curves` |
| output baseline | 1 nA | 483 | 578 | 655 | | mV | extracted |
| output baseline against leakage | 0 to 20 nA | 20.8 | 23.2 | 25.4 | | mV/nA | extracted, `make curves` |
| output baseline dispersion, 40 mismatch samples | 1 nA, ss_cold | | | 4.69 | 10 | mV rms | extracted |
| largest output | 15 fC, 1 nA | 0.979 | 1.019 | 1.049 | | V | extracted |
| active power | tt | | 145.2 | | 150 | uW | extracted |
| VDDA current in power-down | ff_hot | | | 27.0 | 200 | nA | extracted |
| VDDA current in power-down | ff_hot, VDDD 1.78 V | | | 39.8 | 200 | nA | extracted |
| `pd` falling to `ready` | 1 and 10 nA, VDDD at VDDA and 0.2 V below | 17.90 | 17.90 | 17.90 | 20 | us | extracted |
| output within 5 mV of its final value, before `ready` by | 1 and 10 nA | 4.06 | 4.96 | 6.50 | 0 | us | extracted |
| bias start-up, from `pd` falling and from a 1 us supply ramp | | 0.38 | 0.46 | 0.61 | 5 | us | extracted |
| supply to output, detector returned to VSSA | 1 kHz, 100 kHz, 1 MHz, tt | | -8.5, 28.7, 36.2 | | | dB | extracted, `make curves` |
| supply to output, detector returned to VDDA | 1 kHz, 100 kHz, 1 MHz, tt | | -12.3, -6.2, 2.8 | | | dB | extracted, `make curves` |
| phase margin, charge amplifier | | 103.5 | 106.3 | 110.0 | 60 | deg | extracted |
| phase margin, shaper amplifier | | 81.1 | 86.9 | 92.9 | 60 | deg | extracted |
| phase margin, replica loops | vrep, vgf, level shift | 52.4 | | 83.3 | 45 | deg | extracted |

The sequencer is judged once, with no analog corner.

| parameter | value | limit | run |
|---|---|---|---|
| self-checking bench failures, RTL | 0 of 202,054 checks | 0 | `sequencer` bench |
| unknown outputs after `pd` in Icarus | 0 | 0 | `sequencer` bench |
| routing and DRC violations, stock flow on sky130hd | 0 | 0 | `flow` bench |
| worst setup slack, slow and fast corners, 5% derate | 991.3 ns | 0 or more | `flow` bench |
| worst hold slack, slow and fast corners, 5% derate | 0.209 ns | 0 or more | `flow` bench |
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
| `rst` falls, the reset switches open | 10 clocks |
| `ready` rises | 18 clocks, 17.90 us in the benches |

`RST_CYCLES` and `READY_CYCLES` (8 each) are parameters of `rtl/norsa_seq.sv`. A rise of `pd`
at any time stops every analog current and returns the sequencer to reset at once, without a
clock. While `rst` is high the reset switches short Mf and every Mc, so `vin`, `csa` and `x`
charge quickly to their working levels.

## Application notes

### Detector connection

- The diode's anode goes to `vin`, so that holes and the leakage flow into the pin, and its
  cathode goes to a positive bias. `vin` rests between 0.64 V (ss_cold) and 1.14 V (ff_hot).
- Return the cathode to VDDA, or to a bias filtered against VDDA, rather than to ground. M1's
  source is on VDDA, so any ripple between VDDA and the detector's return reaches the input as
  a charge of C_det times the ripple, and the channel shapes it as a signal. With the return on
  VSSA, VDDA reaches `vout` with a gain of 38.5 dB near 500 kHz (`make curves`, tt), so a ripple of 8 uV there
  gives as much output as 150 electrons. With the return on VDDA the peak gain is 4.2 dB, and
  the same output needs 0.4 mV of ripple.
- Keep `vin` short and away from `vout`, `clk` and `ready`. Coupling from `vout` feeds the
  pulse back as charge, so 1 fF and a 0.4 V pulse add 0.4 fC.
- The polarity is fixed. A detector that gives electrons to `vin` is not served.

### Power-up

`pd` must be held high while VDDA and VDDD ramp and until both are in range, because it is the
sequencer's only reset. VDDD must stay within 0.2 V of VDDA. Once `pd` falls, the channel
needs no further control, and pulses are valid from the rise of `ready`.

### Baseline and leakage

This section describes the channel of the tables above, with the replica's level-shift loop.
The baseline holder that replaces it (design notes, section Baseline holder) holds the output
at 0.4 of VDDA and moves it by 0.94 mV from 1 to 10 nA at tt (`signoff sim signoff/norsa.toml stability gain --corner tt`), and its wake-up is not yet within
the specification. The clock range of 0.9 to 1.0 MHz puts `ready` 19.9 us after `pd` at
0.9 MHz, and the wake bench takes the clock period as a parameter for that run.

The copies put sixteen times the detector's leakage into the shaper's virtual ground, so the
output baseline rises by about 23 mV/nA (21 to 25 across the corners). With 10 nA it sits about
230 mV above its level without leakage, and a following discriminator must track it or be set
from a measured baseline. The pole-zero cancellation keeps the pulse's height and shape with
leakage: the undershoot stays under 0.04% from 1 to 10 nA, and the four gains at 2 and 15 fC
with 1 and 10 nA lie within 4.8% of each other. At 20 nA, twice the specified leakage, the
baseline at ss_cold is 1.14 V and a 15 fC pulse would reach about 1.53 V on a 1.62 V supply,
which no run has checked.

Each Mc is drawn 2.5% wider than Mf, so that the pole-zero ratio holds over mismatch at 1 nA.
This leaves a small positive tail at 1 nA (1.4% of the charge 2 us after the pulse, from the
model), which decays with the slow reset pole of low leakage and lifts a pulse that follows
closely by a fraction of a percent.

## Not met or not measured

- The goal of 1.5% on the spread of the peak gain over charge and leakage is missed (3.9 to
  4.8%). The follower's gain changes with the output level, and the 2.5% wider Mc leaves a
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
