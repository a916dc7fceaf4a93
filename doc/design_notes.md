# NORSA design notes

These notes record how the first cut of the channel was sized, what failed on the way and how
it was fixed. Unless a note says otherwise, a figure comes from `signoff sim signoff/norsa.toml
BENCH --corner CORNER` on the schematic netlists, or from the whole `signoff run` that the
README's table quotes.

## The channel at typical

| node | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| vin at rest, 1 nA | 0.876 V | 0.637 V | 1.142 V | gain |
| vgf at rest | 1.225 V | 1.003 V | 1.462 V | gain |
| csa at the 15 fC peak, 10 nA | 0.701 V | 0.482 V | 0.942 V | undershoot |
| vout at the 15 fC peak, 10 nA | 1.262 V | 1.303 V | 1.211 V | undershoot |
| fold node of the cascode | 0.33 V | 0.28 V | 0.42 V | operating point of a scratch deck |
| M1 current | 39.5 uA | 30.5 uA | 53.7 uA | operating point of a scratch deck |
| VDDA current | 81 uA | | | power |

- The channel draws 81 uA at tt (power bench, 145.8 uW). The core takes 49 uA, the replica
  12.7 uA, the shaper 10.9 uA, the buffer 6 uA and the bias 2.5 uA (a scratch copy of the power deck
  with one supply source a block, not kept). This is 10 uA over the plan, mostly because the replica
  runs at two fingers in ten and the core's gate levels come from 1 uA diodes.
- The bias currents follow the beta multiplier, 0.79 uA a unit at ss_cold and 1.34 uA at
  ff_hot against 1.0 uA at tt.

## Input device

M1 is a pfet_01v8 of 400/0.5 um in 20 fingers, at 40 uA. A sweep of single devices at 40 uA
(tt, V_SD = 1.5 V, a scratch deck that is not kept) gave these points.

| W at L = 0.5 um | gm | C_gg | V_SG |
|---|---|---|---|
| 100 um | 0.631 mS | 0.22 pF | 1.010 V |
| 200 um | 0.673 mS | 0.41 pF | 0.968 V |
| 400 um | 0.688 mS | 0.75 pF | 0.927 V |
| 800 um | 0.694 mS | 1.37 pF | 0.887 V |

- gm/I_D saturates at 17.3 /V, which puts n·kT/q at 58 mV for this device. With a low-field
  hole mobility of 120 cm²/Vs (a textbook value, not extracted), the boundary of Region III in
  Prospects for Charge Sensitive Amplifiers in Scaled CMOS, section V.A, is
  6L²/(μ(nkT/q)²) = 37 ns/V. C_det/I_D is 50 ns/V, so M1 is in Region III, where the device
  should sit at the boundary of weak and strong inversion.
- The Region III optimum, with the mobility that the paper's formula leaves out, is
  C_gs = 2L²I_D/(μ(nkT/q)²) = 0.50 pF. The kit model reaches that C_gg near W = 250 um.
- The series-noise figure (C_det + C_gg + 0.4 pF)/√gm is 11% higher at 400 um than at 200 um.
  We took 400 um anyway, because it lowers V_SG by 40 mV against 200 um, which is headroom for
  `csa` at ss_cold, and because its flicker share is then only 31 e- (noise bench at tt).
- L = 0.5 um was kept. Shorter devices raise `vin` (V_SG 0.80 V at L = 0.25 um), but at ff_hot
  `vin` then reaches 1.29 V and the replica diode and its follower no longer fit under 1.98 V.

## Noise

The ENC estimate is 230 e- rms at tt, 232 at ss_cold and 234 at ff_hot. The largest shares at
tt, from a scratch copy of the noise bench that wrote out the per-device totals of .noise,
are:

| source | e- rms |
|---|---|
| M1 | 105 |
| Mf at 1 nA | 83 |
| degenerated fold sink (device 76, resistors 59) | 96 |
| cascode gate level vcn (feed 62, diode 52) | 80 |
| level-shift amplifier and its pfet pairs in the replica | 88 |
| detector shot noise, 2qI_L | 57 |
| shaper | 51 |
| bias block, after its line filters | 51 |
| pfet load of the amplifier | 31 |

- The poly resistors make noise in .noise. Each res_high_po body has its own entry in the
  noise summary (for example R1's six segments at 9.1 e- each and the sink degeneration
  resistors at 18.7 e- each at tt), and the shaper's block bench found each body's density
  within 0.3% of sqrt(4kTR) at 10 kHz.
- The detector's shot noise is a 1 kohm resistor held at 27 C whose noise a transconductor
  scales to 2qI_L, so it is independent of the corner temperature. A pytest case checks it at
  0, 27 and 70 C against sqrt(2qI_L) on the diode's 2 pF.

## Noise at 10 nA

At 10 nA of leakage the ENC estimate is 372.3 e- at tt, 391.8 at ss_cold and 357.2 at ff_hot,
against 350 e- at every corner. These come from hand reruns of the noise bench's deck with
`il=10n`, which also takes the 2 fC gain at 10 nA. Each rerun copies run.sp and cells.spice from
`signoff sim signoff/norsa.toml noise --corner CORNER` into a scratch folder, with signoff's
.spiceinit, and writes the integrated noise of every device to a file. The rerun at 1 nA gives
the same figure as signoff, 239.78 e- at tt and 241.82 e- at ss_cold. Every table below divides
the output noise of one group of devices by the volts per electron of its own run.

### Breakdown

The groups before the change below, in e- rms (hand reruns at `il=1n` and `il=10n` of the
noise decks at tt and ss_cold).

| group | tt, 1 nA | tt, 10 nA | ss_cold, 1 nA | ss_cold, 10 nA |
|---|---|---|---|---|
| Mf | 82.5 | 236.9 | 89.3 | 252.5 |
| detector shot noise | 56.9 | 182.2 | 63.1 | 201.8 |
| M1 | 108.8 | 107.1 | 100.7 | 99.5 |
| fold sink, device and resistors | 100.9 | 99.6 | 98.2 | 97.3 |
| vcn line, diode and feed | 95.2 | 95.2 | 95.7 | 96.7 |
| shaper | 82.1 | 77.6 | 85.9 | 81.1 |
| sixteen Mc | 21.3 | 59.0 | 23.1 | 62.6 |
| level-shift loop (replica) | 55.0 | 54.1 | 51.6 | 50.6 |
| bias block | 45.4 | 45.6 | 50.5 | 50.6 |
| input branch copy (replica) | 33.5 | 31.3 | 35.0 | 32.6 |
| pfet load | 33.1 | 32.6 | 32.7 | 32.2 |
| sink gate, diodes, feeds and filter | 29.4 | 30.1 | 31.9 | 32.6 |
| vgf line, replica diode and follower | 18.5 | 26.8 | 18.2 | 26.8 |
| cascodes | 18.6 | 18.5 | 20.1 | 20.1 |
| load gate | 13.7 | 14.0 | 15.1 | 15.4 |
| buffer | 11.5 | 11.2 | 12.0 | 11.7 |
| vcp line | 4.0 | 4.0 | 4.7 | 4.7 |
| total | 239.8 | 372.3 | 241.8 | 391.8 |
| gain (uV/e-) | 4.681 | 4.787 | 4.176 | 4.291 |

- The level-shift loop of the replica is 54 e- at tt and 51 e- at ss_cold at 10 nA. Its share
  leaves with the loop, and the holder that replaces it brings noise of its own.
- The first-cut list in the Noise section put the shaper at 51 e- and vcn at 80 e-. These
  groups take every device of the block, on today's channel with its core extracted.

### Cause of the excess

A fit of ENC² = A + B·I_L through 1 and 10 nA puts the leakage part at 10 nA at 300.3 e- at tt
and 324.9 e- at ss_cold, with A at 220 and 219 e-. Split by group (the difference of the squares
of the two columns, scaled by 10/9), the tt part is made of:

| group | part that grows with I_L, tt | ss_cold |
|---|---|---|
| Mf | 234.1 e- | 248.9 e- |
| detector | 182.5 e- | 202.1 e- |
| sixteen Mc | 58.0 e- | 61.4 e- |
| vgf line | 20.4 e- | 20.6 e- |
| every other group, lower in e- because the gain at 10 nA is 2.3% (tt) and 2.8% (ss_cold) higher | -41.5 e- | -37.3 e- |

Mf is the cause. The channel's per-device noise puts Mf at (236.9/182.2)² = 1.69 times the
detector's 2qI at 10 nA and 2.10 times at 1 nA, and the two currents reach the output the same
way, since Mf's noise current enters at `vin`. A single 4/5 um nfet_01v8_lvt at Mf's operating
point (a scratch deck that reads the drain noise current through a zero-volt source) gives the same
ratios from the kit model.

| corner, leakage | V_GS | V_DS | kit S_id / 2qI | 2qI·coth(V_DS/2U_T) / 2qI |
|---|---|---|---|---|
| tt, 1 nA | 0.392 V | 43 mV | 2.10 | 1.46 |
| tt, 10 nA | 0.454 V | 105 mV | 1.69 | 1.04 |
| ss_cold, 1 nA | 0.406 V | 39 mV | 2.01 | 1.47 |
| ss_cold, 10 nA | 0.463 V | 96 mV | 1.57 | 1.03 |

- Mf runs at 105 mV of V_DS at 10 nA, not the 0.12 V of its sizing note. That is four U_T, so
  a weak-inversion device is nearly saturated and its channel noise should be close to 2qI.
- The kit uses tnoimod = 1. With V_GS held at the tt 10 nA point, the model gives 1.78 and 1.83
  times 2qI at 0.2 and 0.4 V of V_DS, where shot noise is the textbook value. Near V_DS = 0 it
  is 0.79 times 4kT·g_ds. The excess is a property of the kit's thermal noise model in weak
  inversion. We have no measurement that says which is right for silicon.
- The sixteen Mc carry 16·I_L into `x`, referred to the input through 1/N², which is 1/16 of the
  detector's power at 2qI (45.6 e- at tt). At the kit's 1.69 it is 59 e-, as in the table.
- The vgf line grows from 18.5 to 26.8 e-, because Mf's gm grows with I_L. With the Mc gates fed
  from a noiseless copy of `vgf` (a scratch variant of the 10 nA deck), the vgf line gives
  254 e- at 10 nA and 39.9 e- at 1 nA, so the pole-zero copy leaves about a tenth of it at
  10 nA and half of it at 1 nA.
- The peaking time of the 2 fC pulse moves from 509 to 519 ns at tt and from 629 to 643 ns at
  ss_cold between 1 and 10 nA (the same reruns), about 1% of the parallel noise. The longer
  peaking time of ss_cold (630 against 509 ns) is why its parallel part is 11% above tt.
- If Mf and the Mc had 2qI, the arithmetic on the tt rows gives a leakage part of 259 e- and
  about 340 e- at 10 nA. This is an estimate from the table, not a run.

### Change

The vcn diode and its feed (xmcnd 61 e-, xmcnf 73 e- at tt) were the largest group in our own
blocks. Their noise is white and 89% of it lies between 0.3 and 3 MHz, above the shaping band.
The diode node is now `ncn`, and `vcn` follows it through 3.5 Mohm and 2.1 pF of inverted lvt
gate (a scratch deck at tt), a corner near 20 kHz. An 8/0.15 um nfet bypasses the filter while `rsw` is high, as at the sink
gate, and a dummy of half its width on `rswb` takes back its channel charge.

| run | before | after |
|---|---|---|
| ENC at 1 nA, tt, ss_cold, ff_hot (`signoff sim signoff/norsa.toml noise --corner tt,ss_cold`, and `--corner ff_hot`) | 239.8, 241.8, 245.0 e- | 219.5, 221.5, 222.7 e- |
| ENC at 10 nA, tt, ss_cold, ff_hot (hand reruns of those decks with `il=10n`) | 372.3, 391.8, 357.2 e- | 360.0, 379.7, 343.0 e- |
| vcn line at 10 nA, tt and ss_cold (same reruns) | 95.2, 96.7 e- | 8.1, 9.3 e- |
| bias block at 10 nA, tt and ss_cold (same reruns) | 45.6, 50.6 e- | 42.3, 47.4 e- |
| wake_us, tt and ss_cold (`signoff sim signoff/norsa.toml wake --corner tt` and `--corner ss_cold`) | 17.90, 17.90 us | 17.90, 17.90 us |
| ready_margin_us, least of 1 and 10 nA, tt and ss_cold (same runs) | 4.96, 4.06 us | 5.03, 4.32 us |
| active_uw, tt (`signoff sim signoff/norsa.toml gain power --corner tt,ss_cold`) | 145.2 | 145.2 |
| gain_2fc, tt and ss_cold (same run) | 29.22, 26.07 mV/fC | 29.20, 26.05 mV/fC |
| peak_ns, tt and ss_cold (same run) | 508.7, 630.2 ns | 509.1, 630.8 ns |
| baseline_sigma (`signoff sim signoff/norsa.toml baseline --corner ss_cold --samples 40`) | 4.69 mV | 5.18 mV |

The "before" figures of wake are from the same commands on a copy of the previous commit, and
those of gain, peak_ns and baseline_sigma are the README's. The cascode gates are a matched path
of core and replica, and the four added devices shift the mismatch draws of every later device,
so the baseline figure moves within the 11% uncertainty of a 40-sample sigma and more. The ENC
at 10 nA still misses 350 e- at tt and ss_cold, and meets it at ff_hot.

### Attempts

| attempt | ENC at 10 nA, tt | wake at ss_cold | result |
|---|---|---|---|
| vcn filter of 1 Mohm and 6.5 pF (lvt 40/20, two fingers) | 359.9 e- (219.4 at 1 nA), 379.6 at ss_cold | ready_margin_us 0.42, wake_us 17.90 | not kept |
| vcn filter of 3.5 Mohm and 2.1 pF | 360.0 e- | ready_margin_us 4.32 | kept |
| with it, a second 10 pF lvt capacitor on the sink gate | 357.4 e- | wake_us 34.2, ready_margin_us -16.3 | not kept |

- ENC figures at 10 nA are hand reruns with `il=10n`, and the wake figures come from `signoff
  sim signoff/norsa.toml wake --corner ss_cold`. The first and third attempts' noise was taken
  on scratch copies of the 10 nA deck with the devices added to cells.spice.
- **6.5 pF on vcn.** A hand rerun of the ss_cold wake deck with `vcn` and `ncn` saved showed
  `vcn` 44 mV low when `rst` fell, 21 mV under `ncn`. At ss_cold `vcn` sits near 0.99 V, so the
  bypass has little V_GS, and the 0.79 uA diode could not charge 6.5 pF within the reset. `vcn`
  then relaxed through 1 Mohm, and the 10 nA output settled 0.42 us before `ready`. The same rerun on
  the kept version gives `vcn` 8 mV low at the end of the reset.
- **A second sink gate capacitor.** It cut the sink gate group from 30.1 to 16.1 e- and the bias
  block from 42.3 to 31.1 e- at tt, but the tt margin fell to 2.03 us as well. The filter charges
  from the same diodes and boost with twice the capacitance. The waveforms were not examined.

### What is left

- In our own blocks, after the change, the bias block is 42 e-, the sink gate 30 e-, the load
  gate 14 e- and vcp 4 e- at tt and 10 nA. Removing all of them would bring 360 e- to about
  356 e-. The tt figure needs about 84 e- out in quadrature and ss_cold 147 e-.
- Most of the bias block's share reaches the output through the feed devices of the core's gate
  levels. With those feeds driven from a noiseless copy of `vbp` and `vbn` (a scratch variant),
  the group fell from 42.3 to 13.4 e-, and with the buffer's source also quiet to 5.2 e-.
  Doubling both line filter capacitors gave 358.9 e- in a scratch rerun, which was not run on
  the wake bench.
- The leakage part is set by Mf and the Mc in the kit model and by the peaking time, both outside
  these blocks. With the kept version (A = 198 e-, leakage part 301 e- at tt), if all of A were
  white series noise the best peaking time at 10 nA would be 0.66 of today's, for about 345 e-.
  The 1/f and parallel shares of A make the gain smaller, and the locked peaking_tt row (475 to
  525 ns) leaves no room for it. This is arithmetic on the table, not a run.

## Baseline holder

The holder (spice/norsa_blh.spice) replaces the replica's level-shift loop. It compares `vout`
with `vbl` and sets the current into `x`, so that `vout` rests at `vbl` at any leakage. `vbl` is
0.4 of VDDA from a divider of twenty 200 kohm res_high_po segments (spice/norsa_vbl.spice),
0.65, 0.72 and 0.79 V at ss_cold, tt and ff_hot. A lower ratio leaves the shaper's output
below 0.15 V at ss_cold, where the follower takes 0.47 V (baseline bench, `--samples 0`, before
the holder: `o` 0.190 V and `vout` 0.655 V at ss_cold, 0.307 and 0.483 V at ff_hot).

The holder has two transconductors on one integrator. The working one runs at a constant nA
tail whenever the channel is enabled and sets the working loop near 1.2 kHz; the fast one runs
only while `rst` or `blf` is high and drives the integrator only while `blf` is high. Neither
changes its current at `ready`: the fast one is cut off from the integrator there, and the
working one, held balanced and steered away until then, is switched in.

| stage | devices | working mode | while `rst` or `blf` is high |
|---|---|---|---|
| limiter | nfet 1/4 from `vout` into `g`, 1 pF on `g`, gate one diode drop above `vbl`; a matched sink takes the diode's 4 nA back out of `vbl` | `g` rises at about 3 mV/us, falls at once | bypassed by a transmission gate from the rise of `blf` until 2 us after its fall |
| working reference | `vbl` through 300 kohm onto 1 pF (`gb`) | | |
| working transconductor | pfet_01v8_lvt pair 20/20 on `g` and `gb`, three 10/10 mirrors, outputs into `vh` | tail of three 0.42/20 pfets in series, about 3.5 nA | `g` side tied to `gb`; tail boosted to 0.4 unit while `rst` is high; outputs into the rails |
| fast reference | twenty 20 kohm segments, 4.5 uA | off | on from the fall of `pd` until 2 us after `blf` falls, and tied to `vbl` |
| fast transconductor | pfet_01v8_lvt pair 20.56/20 and 20/20 on `g` and the fast reference, nfet 10/10 and pfet 40/10 mirrors | off, outputs into the rails | tail of three units; outputs into `vh` while `blf` is high |
| integrator | 60 pF of pfet gate on `vhc`, three 20 pF devices, reached from `vh` through 13 kohm, a zero near 200 kHz | | |
| output | pfet_01v8_lvt 1/20 from `vh` into `x` | 0.2 to 1.0 uA | |
| preset | sixteen copies of the output device at 3/8 of a unit hold `vhc` while `rst` is high; `vhc` rests at VSSA in power-down | | |

- The limiter carries no DC current, so it adds no offset. A 15 fC pulse lifts `g` by a few mV,
  so the holder does not hold the average of `vout` under a pulse train.
- In power-down the output, the preset, both tails, the fast reference and every bias stop.
- The stability bench probes the loop at the holder's input with blf low and high. An inductor
  and a capacitor take the holder's input AC away during every other probe, because the holder
  also feeds `x` and its integrator otherwise sets the shaper probe's low-frequency phase.

### The hand-over at ready

The first holder used one transconductor whose tail was switched between a fast and a working
current, and the switch at `ready` moved the output by 5 to 10 mV for some 20 us (attempts 1 to
9 below). Each mechanism that moved the output is now kept out of the working loop:

- **Tail steps.** A mirror node at nA takes tens of us to relax after its current steps, and the
  transconductor's two paths (two mirrors and one) relax differently, so their difference lands
  on the integrator. The working transconductor's tail never steps at `ready`, and the fast one's
  outputs are steered into the rails at the same edge, before its tail stops.
- **The boost.** The working mirrors need a boost to charge from power-down within the reset.
  The boost ends with `rst`, eight clocks before `ready`, and the working outputs reach `vh` only
  from `ready` on, so the fast loop does not settle against the relaxing mirrors.
- **A starved mirror chain.** During the wake-up the output sits tens of mV off for several us.
  A working pair that saw this error starved one mirror chain, which then took tens of us at nA
  to recharge after `ready` and lifted the output by 2 to 6 mV (attempt 16). Its `g` side is
  tied to its own reference until `ready`.
- **vbl.** The 4 Mohm divider settles in some 8 us from power-down, and the fast tail's turn-off
  moved it by 38 mV through the pair's gate. The fast reference, a 96 kohm divider that runs
  only during the wake-up, holds `vbl` until 2 us after `blf` falls and takes that step.
- **The two modes' levels.** The fast and the working loops held the output about 3 mV apart
  with equal pairs. The fast pair's `g` side is 2.8% wider, which brings the two within
  0.36 mV of each other at tt, ss_cold and ff_hot and at 1 and 10 nA (table below).
- **The fast loop's settling.** With the integrator on `vh` alone the fast loop crossed over at
  81 kHz with 54 deg at ss_cold and had not settled at `ready` (attempt 18). A 13 kohm resistor
  in series with the integrator puts a zero near 200 kHz, which lifts the phase margin enough
  for a tail of three units: 100 to 122 kHz with 64 to 72 deg. At `ready` the fast loop carries
  no current, so the resistor adds no step there.
- **The fast tail's fall.** The fast pair's gates are let go of `g` and the fast reference at
  `ready`, before its tail node falls, so that fall reaches neither `vout` nor `vbl`.
- **The limiter.** After the bypass opens `g` follows `vout` through the limiter's small-signal
  resistance, within about 1.5 mV, and the working loop at 1.2 kHz does not react within that
  time.

### Failures and fixes

- **Followers in front of the transconductor.** The first input stage was a pair of pfet_01v8
  source followers with slew-limited sources. At 7 nA their V_SG is 0.88 V at tt, so the
  followers' outputs sat 0.2 V under VDDA and the nfet pair had no V_DS (an operating point of the
  baseline deck at tt). The limiter replaced them, and it adds no offset of its own.
- **A single-ended transconductor.** The output device's gate must reach 0.3 V at ss_cold with
  20 nA, so `vh` is driven by mirrors over the whole supply, not from the pair's drain.
- **A reset undone by `reset`.** The fast-mode probe restarts ngspice's circuit with `alterparam`
  and `reset`, which also restores every earlier `alter`. The charge amplifier's probe was live
  again and the holder's fast loop read -6 degrees. The deck now turns it off after the reset.
- **Leakage at 70 C.** The model bench found the output 13.1 mV above `vbl` at ff_hot with the
  first holder. The preset's transmission gate was 1/0.15 um, and its off current at 70 C sat on
  the integrator. It is 0.42/1 um now, and the held offset is 1.2 mV at every corner.
- **The limiter's diode into `vout`.** The first holder's diode returned into `vbl`; a later one
  returned it into `vout`, which made the limiter's fall as slow as its rise. The model bench's
  fit then read a limiter slope of 252 mV against 31, and gave model_gain 1.53% and
  rate_baseline -22.6 mV at tt (`signoff sim signoff/norsa.toml model --corner tt`). The diode
  returns into `vbl` again, with a sink of five long nfets on the unit line that takes its
  current back out, so that `vbl` stays within 0.14 mV of the divider's level at tt
  (operating point of the stability deck).
- **A preset too weak for 60 pF.** With `vh` at VDDA in power-down, the preset's 3 uA sink
  needed some 20 us to pull 60 pF down, and the fast loop spent all of `blf` slewing (attempt
  10). `vh` rests at VSSA in power-down, so that sixteen copies pull it up with several uA each.
- **The working mode's enable inverted.** The first netlist of the `work_a` gate had the NOR's
  output and its inverse swapped, and the stability bench's working probe never crossed unity.
- **The fast reference off at the fall of `rst`.** The fast reference ran while `rst` or the
  bypass signal was high, and the bypass signal, a delayed copy of `blf`, rose 1.4 us after `blf`.
  The fast reference fell to VSSA for that time and the fast loop lost its reference (attempt
  13). The bypass signal is now `blf` or its delayed copy.
- **The fast reference's top switches.** Two 2/0.15 pfets in series lowered the fast reference's
  tap by 4.5 mV against `vbl`. They were made 20/0.15 each (0.6 mV), and 40/0.5 when every
  switch of the holder was made 0.5 um long.
- **The fast tail's fall at `ready`.** With the fast pair's gates on `g` and the fast reference,
  the fall of its tail pulled `vout` down by 10 mV and `vbl` by 41 mV for some 200 ns after
  `ready`, so the output settled 0.17 us after `ready` at every corner and ready_after_settle
  read -0.21 us (`signoff sim signoff/norsa.toml wake --corner tt,ss_cold,ff_hot -j 6`, attempt
  17). The gates now reach `g` and the fast reference through transmission gates that open at
  `ready`, before the tail node has fallen.

### Wake-up

This section records the holder with two independent transconductors, before the changes of
section Wake-up over mismatch. Its sequencer held `rst` for eight clocks and `blf` for the next
eight, then raised `ready`. Its wake bench judged the settling against the rest level of two
reference channels that stayed enabled from the start, so the transient began from their settled
operating point with the holder in its working mode. Their drift over the run was printed and
held to 0.5 mV by the row wake_rest_converged, since retired. A residue left at `ready`
therefore counted however slowly it decayed.

Each attempt below is a wake run at tt, either `signoff sim signoff/norsa.toml wake --corner tt`
or a hand rerun of its deck with the attempt's holder in cells.spice, and gives the output's
error at `ready` and the largest error from `ready` to the end of the run, for 1 and 10 nA.
Attempts 1 to 9 are of the first holder, one transconductor whose tail blf switched; from
attempt 10 on the holder has two transconductors, as described above.

| n | attempt | error at ready (mV) | largest after ready (mV) | cause found |
|---|---|---|---|---|
| 1 | tails of two stacks of twenty long pfets, fast tail switched | +39, -2 | 55 | the stacks' inner nodes recover at nA for some 100 us after the fast mode |
| 2 | three-device working tail, fast tail switched | +32, -6 | 16 | `vbl` and the pair's gates move with the tail, `g` recovers only through the limiter |
| 3 | diode into `vout`, `vbl` through 300 kohm, bypass opened 2 us after blf | -0.3, -3.6 | 12 | the mirror nodes relax for tens of us after the tail step and move the offset |
| 4 | single working tail, fast tail about ten times it | -2.6, -5.4 | 10 | the same, smaller |
| 5 | fast tail on a local diode whose current falls as 1/t (the first holder's last form) | -2.8, -10.3 | 10 | a systematic excursion of some 9 mV, equal in both channels, 5 to 20 us after ready |
| 6 | the same with 0.5 or 5 pF on the diode | -1.6, -8.8 and -0.7, -10.5 | 10 and 10 | |
| 7 | rst for six clocks and blf for ten | -1.1, -6.5 at tt | 10 | at ss_cold the core is not settled when `rst` falls, +147 mV at 10 nA |
| 8 | a second transconductor of the same size for the fast mode only, its tail on the 1/t diode | -0.1, -19.8 | 20 | its mirror nodes carry a falling current into `vh` for tens of us |
| 9 | the same with its tail and outputs switched off at blf | +12.1, -36.5 | 37 | the fast loop no longer settles within blf |
| 10 | working and fast transconductors apart, the working tail constant at 3.5 nA and boosted while `rst` is high, the fast one's outputs steered into the rails outside `blf`, 60 pF | -23.0, -16.9 | 27.8, 31.4 | the preset's sink pulled 60 pF down from VDDA for 20 us, and the fast loop slewed through all of `blf` |
| 11 | `vh` at VSSA in power-down, sixteen preset copies | -7.5, -10.2 | 12.3, 15.3 | the working transconductor's mirrors, relaxing after the boost, fed the integrator, and the fast loop settled against them |
| 12 | working outputs into the rails while `rst` or `blf` is high, fast tail of two units | -5.0, -14.9 | 14.0, 23.7 | `vbl` 6 to 9 mV low while `blf` is high, as its 4 Mohm divider settles from power-down, and 38 mV low after `ready` |
| 13 | a fast reference divider of 96 kohm, tied to `vbl` until 2 us after `blf` falls | -6.5, -8.1 | 15.9, 17.4 | the fast reference off for 1.4 us at the fall of `rst`, and 4.5 mV low through its top switches |
| 14 | the limiter's diode back into `vbl`, with a matched sink | -8.8, -10.4 | 17.9, 19.4 | as attempt 13; this change is for the model bench |
| 15 | bypass signal `blf` or its delayed copy, wide top switches | -5.3, -6.2 | 14.2, 15.1 | the two modes' levels 3 to 4 mV apart (operating points: fast -1.2 mV, working +1.1 mV, fast reference -1.5 mV) |
| 16 | fast pair's `g` side 2.8% wider | -1.0, -1.6 | 10.2, 10.7 | the 1 nA output rises to +5.2 mV 20 us after `ready` (+4.7 and +4.8 mV at ss_cold and ff_hot): the working pair saw the wake-up's error and starved one mirror chain |
| 17 | working pair's `g` side tied to its reference while `rst` or `blf` is high | -0.9, -1.5 | 10.0, 10.5 | within 0.7 mV from 1 us after `ready`, but the fast tail's fall pulls `vout` 10 mV down for 200 ns at `ready`, at every corner |
| 18 | the fast pair's gates let go at `ready` before its tail stops; 5 pF on `g` (kept) | -1.5, -1.9 | 1.5, 2.0 |  |

With every switch 0.5 um long, the holder of attempt 18 gave these wake figures (run W,
`signoff sim signoff/norsa.toml wake --corner tt,ss_cold,ff_hot -j 6`, every variant at every
corner): 17.90 us at tt and ff_hot, but 38.62 us at ss_cold, where the output settled 20.72 us
after `ready` (+4.78 mV at 1 nA and -8.48 mV at 10 nA at `ready`). A hand rerun of the ss_cold
deck with the holder's nodes saved showed why. After the fall of `rst` the outputs start 176 mV
(1 nA) and 268 mV (10 nA) above rest. With the fast loop held off, the 1 nA output comes back
to 30 mV under rest by itself within 3 us, while the 10 nA output stays 194 mV high: the preset
sits at the 1 nA level at this corner. The fast loop, at 81 kHz and 54 deg, first answered the
channel's own recovery, overshot, and was still ringing at `ready`.

The attempts from 19 on are hand runs of a copy of the wake deck at ss_cold, without the
reference channels, whose rest levels come from an operating point of the same netlist with
`pd`, `rst` and `blf` low, run to 40 us (75 us for attempt 21). They give the error at `ready`
and the largest error after it, for 1 and 10 nA.

| n | attempt at ss_cold | error at ready (mV) | largest after ready (mV) | cause found |
|---|---|---|---|---|
| 19 | 26.5 kohm in series with the integrator, a zero near 100 kHz, fast tail of two units | -2.3, +5.7 | 2.4, 9.9 | the zero sits inside the loop's band, and the 10 nA output keeps a slow tail of 5 to 10 mV after the large error at the fall of `rst` |
| 20 | the same with a fast tail of three units | -1.5, +4.3 | 1.8, 8.3 | the same tail; at `ready` its current through the resistor stops and the output steps by 3 mV |
| 21 | 13 kohm, a zero near 200 kHz, fast tail of three units (kept) | -0.2, -0.3 | 2.9, 2.5 | settled 1.9 us before `ready`; the largest error after `ready` is a slow drift that turns back at 2.9 mV |
| 22 | 18 kohm | -0.3, +1.2 | 2.5, 4.2 | |
| 23 | 13 kohm and a fast tail of four units | -0.1, -0.5 | 3.0, 3.1 | no faster than three units (111 against 100 kHz at ss_cold) |
| 24 | attempt 20 with a preset of seven units rather than six | -2.6, +2.0 | 2.6, 5.8 | a larger preset helps ss_cold but moves ff_hot, where the preset already sits near the 10 nA level, further off |

The stability bench at ss_cold put the fast loop at 81 kHz and 54 deg without the resistor,
92 kHz and 79 deg with 26.5 kohm, and, with three units, 117 kHz and 75 deg with 26.5 kohm and
100 kHz and 64 deg with 13 kohm (`signoff sim signoff/norsa.toml stability --corner ss_cold`
for each). Attempt 21 was also run at tt and ff_hot with the same copy of the deck: errors at
`ready` of -0.0 and +0.2 mV at tt and -0.2 and +0.3 mV at ff_hot, where the outputs start 480
to 536 mV under rest after the fall of `rst`, and largest errors after `ready` of 1.9 to 3.3 mV.

The holder as committed gives these wake figures (run W2, `signoff sim signoff/norsa.toml wake
stability noise --corner tt,ss_cold,ff_hot --samples 0 -j 8`, every variant at every corner).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wake, 1 and 10 nA (us) | 17.90, 17.90 | 17.90, 17.90 | 17.90, 17.90 |
| output settled before `ready` by, 1 and 10 nA (us) | 4.18, 2.68 | 4.24, 1.90 | 4.26, 2.65 |
| error at `ready`, 1 and 10 nA (mV) | -0.00, +0.21 | -0.23, -0.25 | -0.16, +0.27 |
| wake with VDDD at 1.42 V (us) | 17.90 | 17.90 | 17.90 |
| wake with VDDD at 1.78 V (us) | 17.90 | 17.90 | 17.90 |
| wake at 0.9 MHz (us), and settled before `ready` by (us) | 19.89; 5.01, 3.70 | 19.89; 5.15, 3.06 | 19.89; 4.89, 3.54 |

- Every wake row is met at every corner: wake, ready_after_settle (1.90 us at ss_cold, 10 nA),
  wake_low_vddd_slow, wake_low_vddd_fast and wake_slow_clock.
- The same run gave ENC figures within 0.1 e- of run C (214.7, 217.4 and 217.3 e- at 1 nA;
  357.7, 378.3 and 339.9 e- at 10 nA), so the 13 kohm resistor adds no noise that the noise
  bench shows; the working loop keeps 76.0, 73.0 and 78.8 deg of phase margin (tt, ss_cold,
  ff_hot).

The wake deck was run over the 40 mismatch samples at ss_cold with the holder as committed, by
a scratch script outside CI: each sample is a copy of the wake deck with the kit's mismatch
switch on and `.option seed` from 1 to 40, without the reference channels, and its rest levels
come from an operating point of the same netlist (the same instances in the same order, so the
same draws) with both channels' `pd`, `rst` and `blf` tied low. It runs to 56 us like the bench
and counts an output outside the band at the end as settling at 50.4 us.

| seed | at the fall of `rst`, 1 and 10 nA (mV) | error at `ready` (mV) | largest after `ready` (mV) | wake (us) | settled before `ready` by (us) |
|---|---|---|---|---|---|
| 1 | +354, +491 | -2.7, -0.1 | 2.8, 2.8 | 17.90, 17.90 | 3.75, 2.20 |
| 2 | +311, +589 | -2.6, +2.7 | 2.9, 4.8 | 17.90, 17.90 | 3.48, 0.85 |
| 3 | -158, +969 | -7.1, -4.4 | 7.3, 10.8 | 27.34, 50.40 | -9.44, -32.50 |
| 4 | +703, -76 | +2.2, +3.1 | 4.0, 5.8 | 17.90, 19.68 | 3.34, -1.78 |
| 5 | +832, +282 | -1.6, +0.4 | 1.7, 2.8 | 17.91, 17.91 | 3.27, 4.02 |
| 6 | +522, +493 | +2.1, +2.9 | 5.6, 6.5 | 48.81, 19.99 | -30.91, -2.09 |
| 7 | +264, +33 | +1.0, +1.3 | 6.3, 3.6 | 50.40, 17.91 | -32.50, 2.80 |
| 8 | +451, +456 | +1.0, -0.8 | 4.8, 1.8 | 17.91, 17.91 | 3.83, 1.41 |
| 9 | -119, -145 | +2.1, +0.3 | 6.9, 3.3 | 50.40, 17.91 | -32.50, 2.04 |
| 10 | +906, -114 | +1.9, +2.8 | 4.6, 5.3 | 17.91, 19.49 | 3.07, -1.59 |
| 11 | -135, +573 | +2.2, -1.4 | 5.5, 2.0 | 47.77, 17.90 | -29.87, 1.27 |
| 12 | -121, +512 | +1.9, -2.7 | 3.5, 3.0 | 17.91, 17.91 | 3.38, 1.81 |
| 13 | +377, +422 | -4.4, -3.1 | 4.4, 3.1 | 17.91, 17.91 | 3.04, 1.01 |
| 14 | -61, -173 | -0.6, +3.4 | 5.0, 7.4 | 17.91, 43.40 | 3.68, -25.50 |
| 15 | +455, +8 | -1.0, +2.5 | 1.2, 5.5 | 17.91, 19.54 | 3.65, -1.64 |
| 16 | +397, +272 | +2.8, -1.7 | 4.9, 2.2 | 17.90, 17.90 | 3.74, 1.62 |
| 17 | -8, +112 | -1.4, -2.5 | 2.7, 2.8 | 17.91, 17.91 | 3.95, 3.20 |
| 18 | -117, +789 | +1.7, +1.2 | 3.0, 3.8 | 17.91, 17.91 | 3.35, 2.15 |
| 19 | +580, +146 | -2.3, -2.6 | 2.8, 2.9 | 17.91, 17.91 | 3.40, 2.09 |
| 20 | +239, +665 | -0.6, +2.9 | 1.2, 5.9 | 17.91, 19.70 | 4.15, -1.80 |
| 21 | +65, +726 | -1.1, -0.5 | 1.3, 1.7 | 17.91, 17.91 | 4.57, 3.12 |
| 22 | -130, +220 | +0.1, -1.9 | 6.0, 2.2 | 50.40, 17.90 | -32.50, 2.13 |
| 23 | -160, +964 | +1.4, -3.3 | 3.9, 4.1 | 17.91, 17.91 | 3.33, 2.04 |
| 24 | -142, +724 | -0.0, +2.6 | 2.9, 5.1 | 17.90, 19.27 | 3.48, -1.37 |
| 25 | +224, +531 | +1.9, +3.1 | 3.6, 6.4 | 17.91, 19.90 | 4.35, -2.00 |
| 26 | +419, -135 | +3.2, +2.7 | 7.0, 7.7 | 50.40, 50.40 | -32.50, -32.50 |
| 27 | +28, -160 | -0.1, +0.9 | 3.6, 2.5 | 17.91, 17.91 | 3.82, 1.55 |
| 28 | +838, +301 | +1.1, -1.2 | 5.0, 2.0 | 17.90, 17.90 | 3.20, 1.64 |
| 29 | +368, +323 | -3.2, -2.0 | 3.3, 2.5 | 17.91, 17.91 | 3.30, 1.84 |
| 30 | +56, -88 | +0.4, -1.1 | 4.5, 1.9 | 17.91, 17.91 | 3.48, 2.36 |
| 31 | +12, +966 | +3.4, +0.6 | 6.8, 3.5 | 50.40, 17.91 | -32.50, 1.48 |
| 32 | +658, -158 | -2.6, +2.7 | 2.9, 5.4 | 17.91, 42.80 | 3.15, -24.90 |
| 33 | +906, +510 | -4.3, -0.9 | 4.3, 2.6 | 17.90, 17.90 | 3.18, 0.99 |
| 34 | -31, -165 | +0.2, +1.2 | 2.6, 3.4 | 17.90, 17.90 | 3.58, 2.59 |
| 35 | +848, +440 | -0.7, -1.1 | 2.7, 1.8 | 17.91, 17.91 | 3.01, 2.07 |
| 36 | +173, -149 | +1.7, +4.1 | 5.5, 6.9 | 47.05, 45.74 | -29.15, -27.84 |
| 37 | +964, +241 | -7.3, -0.1 | 7.8, 2.6 | 50.40, 17.91 | -32.50, 1.88 |
| 38 | -143, +364 | -0.7, -3.3 | 1.8, 3.7 | 17.91, 17.91 | 3.62, 3.76 |
| 39 | -94, +397 | -2.4, +4.0 | 2.7, 6.3 | 17.91, 42.27 | 3.52, -24.37 |
| 40 | +148, -125 | -0.6, +2.3 | 2.9, 4.7 | 17.91, 17.91 | 4.39, 2.77 |

- 27 of the 40 samples meet 20 us in both channels, and 21 of them are settled before `ready`
  in both. The error at `ready` lies within 4.4 mV in 38 samples and reaches -7.1 and -7.3 mV at
  1 nA in seeds 3 and 37; the largest error after `ready` is 10.8 mV (seed 3, 10 nA).
- The 10 nA output is still on its last approach at `ready`: it moves by more than 1 mV over
  the last microsecond before `ready` in 29 samples, by up to 9.4 mV (seed 32), and by 1.3 mV at
  the nominal ss_cold (attempt 21, 5.5 mV 2 us before `ready`). The 1 nA outputs have settled
  by then; what is left at `ready` there includes the difference of the two modes' levels
  under mismatch, which this run does not separate.
- Most misses come after `ready`: the output drifts by 3 to 6 mV over some 20 us and turns
  back slowly. At the nominal ss_cold (attempt 21, 1 nA) the same drift is 2.9 mV: after
  `ready` the charge amplifier's output at 1 nA still falls 22 mV over 25 us and `vgf` rises
  6 mV, `vbl` rises 1.1 mV when the fast reference lets it go and relaxes back, and `g` lags a
  rising `vout` by about 1 mV through the limiter. The working loop near 1.2 kHz does not
  follow within that time. In seed 3 the 10 nA channel's charge amplifier output rises 10 mV
  from `ready` to 40 us and the output falls to -10.8 mV.
- The earlier run over mismatch, on the holder of attempt 18 before its switches were made
  0.5 um long and stopped after 10 samples, left the band after `ready` in all 10, 8 of them
  past 20 us, with errors at `ready` up to 33 mV while the fast loop was still ringing.
- What is left to try: a core whose charge amplifier and `vgf` line settle before `ready`, or a
  third loop speed for some tens of us after `ready` that the limiter still guards; and a fast
  reference drawn from the same divider as `vbl`, which would remove part of the modes'
  difference under mismatch.

### Figures

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| holder_stability, working mode (deg, at kHz) | 76.0 at 1.2 | 73.0 at 1.3 | 78.8 at 1.2 | run W2 (Wake-up above) |
| holder_fast_stability (deg, at kHz) | 66.2 at 122 | 63.8 at 100 | 71.7 at 122 | run W2; 57.6, 54.9 and 62.8 deg in run C, before the zero |
| the two modes' levels, fast less working, 1 and 10 nA (mV) | -0.00, +0.08 | -0.12, -0.12 | +0.21, +0.36 | operating points of a copy of the wake deck's two channels with `pd` and `rst` low and `blf` low or high, the holder as committed |
| baseline_leakage (mV) | 0.95 | 1.04 | 0.87 | run C |
| undershoot at 10 nA and at 1 nA (% of peak) | 0.064, 0.025 | 0.058, 0.022 | 0.076, 0.027 | run C |
| overload_recovery (us) | 3.47 | 3.76 | 3.08 | run C |
| enc and enc_10na (e- rms) | 214.7, 357.7 | 217.4, 378.3 | 217.3, 339.9 | run W2; within 0.1 e- of run C |
| active_power (uW) | 143.3 | | | run C |
| powerdown_current, and with VDDD at 1.78 V (nA) | | | 27.3, 40.1 | operating points of the powerdown deck at ff_hot after the switches were made 0.5 um long; 292.2 and 305.0 nA in run C before |
| holder_offset, 40 samples (mV², mean square) | | 2.89 (1.70 mV rms) | | `signoff sim signoff/norsa.toml baseline polezero --corner ss_cold -j 8`, the holder as committed |
| baseline_sigma, 40 samples (mV rms) | | 1.31 | | the same run |
| undershoot_1na_mismatch, worst of 40 samples (% of peak) | | 0.038 | | the same run; 1.03 with the first holder |

Run C is `signoff sim signoff/norsa.toml undershoot gain noise powerdown power startup polezero
stability --corner tt,ss_cold,ff_hot --samples 0 -j 7`, on the holder before its switches and
gates were made 0.5 um long and before the fast loop's zero. The whole `.ci/run` on a fresh
clone of commit cb432c8 (run R of the README) repeated every row of runs C and U on the holder
as committed. Its figures agree with those of runs C and U within one unit of the last digit
given (for instance undershoot at tt 0.065%, holder_offset 2.88 mV², undershoot_1na_mismatch
0.039%), except bias_startup at ss_cold, 0.54 us against 0.60; the README's tables give run R.

### Whole run with the first holder

This run is of the first holder, one transconductor whose tail `blf` switched (attempt 5 of
the table above, with the limiter's diode into `vout`), before the two transconductors.
`.ci/run` on a fresh clone of that commit (349353d), with an empty HOME, ran for 40 minutes
and failed. Its `signoff run signoff/norsa.toml` gave these rows that the holder touches.

| row | limit | figure, worst corner | result |
|---|---|---|---|
| undershoot at 10 nA (locked) | at most 1% | 0.46 to 0.66% | met, against 0.02 to 0.035% before the holder |
| undershoot_1na | at most 1% | 0.55 to 0.79% | met, against 0 before |
| undershoot_1na_mismatch | at most 1% | 1.03% at sample 26 | missed, 0.28% before |
| enc at 1 nA (locked) | at most 350 e- | 218 to 222 e- | met, 240 to 245 before |
| enc_10na | at most 350 e- | 344 to 388 e- | missed at tt and ss_cold |
| baseline_sigma (locked) | at most 10 mV | 1.72 mV | met, 4.69 before |
| holder_offset | at most 4 mV² mean square | 2.49 mV² (1.58 mV rms) | met |
| baseline_leakage | ±3 mV | 0.88 to 1.04 mV | met |
| active_power (locked) | at most 150 uW | 143.4 uW | met |
| powerdown_current (locked) | at most 200 nA | 97.1 nA | met |
| holder_stability, holder_fast_stability | at least 45 deg | 50.5 to 59.7, 56.6 to 57.7 deg | met |
| overload_recovery | at most 10 us | 18 us, the end of the run, at every corner | missed |
| wake (locked) | at most 20 us | 20.4 to 50.3 us | missed |
| ready_after_settle, wake_low_vddd_slow, wake_low_vddd_fast, wake_slow_clock | | | missed |
| model_gain (locked), rate_baseline, rate_gain, rate_model | | no value at ss_cold | the model bench stopped: its long train had not settled |

- At ff_hot the model bench read the limiter's rise as 20.6 mV/us and gave rate_baseline
  -9.3 mV, rate_gain -1.18% and rate_model -3.5 mV. The first holder, with a working loop near
  1.3 kHz and the limiter's diode on `vbl`, gave 4 mV/us and met the three rows (figures since
  replaced in the Model section by those of the present holder).
- The faster working loop (near 10 kHz) and the faster limiter are what cost undershoot and
  overload recovery: a 15 fC pulse lifts `g` by tens of mV now, and the loop answers within the
  pulse's tail. With the first holder the gain and undershoot benches gave 0.038% at 10 nA and
  3.25 us of recovery at tt.
- The next attempt should go back to a working loop near 1 kHz and a limiter of a few mV/us,
  and solve the hand-over separately.
- The core's own configuration failed its stability bench because benches/core.sp did not
  include the two new leaves. It now does, and `signoff sim signoff/norsa_core.toml core
  --corner tt` gives 106.75 degrees.
- wake_rest_converged read 0.0001 mV, which signoff took for a missing prefix. The wake bench now
  lists it under as_printed.

## Wake-up over mismatch

The holder of section Baseline holder woke unsettled in 13 of 40 mismatch samples at ss_cold,
judged against 20 us, and in 19 judged by ready_after_settle. It now wakes settled in 39 of the
40 (run F, `signoff sim signoff/norsa.toml wake --corner ss_cold --samples 40 -j 8`). In sample
33 the 10 nA output still falls at 2.65 mV/us at `ready` and passes the 5 mV band by 0.5 mV
after it, so the own row wake_mismatch stood in `signoff/pending` at -1.73 us. Four things
changed. Since the preset of the holder's stored gates and the charge of its mirrors (section
Wake-up after a long power-down and after power-up) every sample wakes settled, at least 1.70 us
before `ready` in run T4 of the README, and the row has left the pending list.

- **The core leaves its reset in two steps.** The sequencer's new output `rst_core` opens the
  seventeen switches of the drawn core on the 5th clock edge after `pd` falls, and `rst` follows
  on the 9th. A hold switch of the core's unit size in norsa_core_bias keeps `vin` on `csa` until
  `rst` falls, so Mf stays shorted while `x` is free and the shaper settles it linearly at `vrep`.
  The output at the fall of `rst` now starts 41 to 165 mV below rest in the 80 channels of the
  third attempt, where it started from -173 to +969 mV, several at a rail. The filter bypasses
  of the core's gate levels, the `vgf` boost and the holder's preset still end with `rst`.
  `ready` still rises on the 18th edge, after nine clocks of `blf`.
- **The fast loop is zeroed against the working loop.** Both transconductors now reference `gb`.
  While `rst` is high the working transconductor, on its boosted tail, drives its own input `gw`
  to its balance point, and the fast one, wired as a follower onto its own a gate with its b gate
  on `gb`, stores its offset against `gw` on a 2 pF series capacitor from `pz`. While `blf` is
  high `pz` is on `g`, so the fast loop settles `g` where the working transconductor is
  balanced, whatever the two offsets. The residue at `ready` fell from 2.5 and 2.3 mV rms (1 and
  10 nA) to 1.1 and 0.8 mV rms over the 40 samples of the third attempt. The fast pair is a
  4/4 um device, since its offset no longer counts.
- **The working pair is 80/5 um**, the same area as the 20/20 um pair before it, so it stays in
  weak inversion under the boost and keeps the offset that it has at the working current. With
  the 20/20 pair the zeroed level came out 3.3 mV low at ss_cold.
- **The hand-over at `ready` moves nothing.** The two fast copies share one output node behind
  one switch, so their uA currents never reach `vh` apart, and the switches of the auto-zero
  open before those of the fast loop close (the holder's own `fast_a` is `blf` and not `rst`).
  1 pF on `db` gives the working mirror's one-mirror side a lag like that of its two-mirror side,
  which halves the rise of the output after `ready` while the mirrors relax from the boost.

The second divider now only precharges `vbl` during the reset, and `vlim` carries 0.2 pF rather
than 1 pF. The excess diode current that the reset's pull-up leaves on `vlim` decays as
C nUT/t into `vbl`, and with 1 pF `vbl` was still 3 mV high at `ready`.

### Wake bench

The wake bench no longer has reference channels. Its run starts enabled with `rst` and `blf`
low, so the operating point at its start is the rest level of the same two channels with the
holder in its working mode, mismatch included, and `pd` then holds them down for 5.1 us before
the wake-up. The sequencer's flip-flops have seen no reset at that operating point, so XSPICE
AND gates hold its outputs low until `pd` has reset them. An operating point after the transient
was tried first, but Icarus runs once in a process, and the second analysis voided the run. The
wake run at the nominal ss_cold corner gave margins of 4.31 and 2.07 us, where the earlier bench,
which started from power-down, gave 4.24 and 1.90 us (run W2) on the same holder.

The bench prints, for each channel, the output at the fall of `rst`, the residue and the slope
at `ready`, and the largest error over the 40 us after `ready`. The own row wake_mismatch takes
ready_margin_us over 40 samples at ss_cold, each against its own sample's rest level, and
wake_rest_held (the rest level less `vbl`, within 5 mV) replaces wake_rest_converged.

### Attempts

Each attempt is the wake bench over the 40 samples at ss_cold. The first two are hand runs of
the bench's sample decks (`.option seed=1` to 40 and the kit's mismatch switch on, as signoff
writes them) with the attempt's netlist; the third and fourth are `signoff sim
signoff/norsa.toml wake --corner ss_cold --samples 40`. A sample misses when either channel's ready_margin_us is
negative.

| n | attempt | samples that miss | largest error after `ready`, 1 and 10 nA (mV) | cause found |
|---|---|---|---|---|
| 1 | the core's switches on `rst_core` four clocks early, the hold switch, the holder unchanged | 17 of 40 | | the two modes' levels under mismatch, residues at `ready` up to 5 mV |
| 2 | and the zeroed fast loop, the 80/5 pair, the 4/4 fast pair, 0.2 pF on `vlim` | 12 of 40 | 6.97, 6.65 | residues at `ready` within 3.3 mV; the output rose by up to 7 mV after `ready` |
| 3 | and the joined fast output, 1 pF on `db`, `fast_a` | 2 of 40 (samples 12 and 26, both at 10 nA) | 4.56, 5.28 | the 10 nA output was still moving at `ready` (-0.6 and -2.1 mV/us) and passed the band by 0.3 and 0.1 mV |
| 4 | and `gfa` tied to `pz` outside a wake-up, with the output node of the fast copies held low in the working mode (run F) | 1 of 40 (sample 33 at 10 nA) | 4.53, 5.50 | as in attempt 3: at 10 nA the fast loop is still slewing the integrator from its preset at `ready` |

- Attempt 1 released the filter bypasses with `rst_core` too, at nominal ss_cold first: `vin`
  then drifted by 3 mV over 40 us, because `gsink` follows its diode through 1.6 Mohm once the
  bypass opens, and the output moved by 9 mV. The bypasses went back to `rst`.
- Between attempts 1 and 2, single runs at nominal ss_cold found the rest of the changes:
  working outputs steered into `vh` during `blf` pulled `vbl` for 10 us through the pair's gate;
  40/2.5 um working mirrors (for weak inversion under the boost) moved their output currents with
  the drain level and raised the output by 4 mV after `ready` (7 of the first 12 samples missed,
  and the run was stopped); and a boost cut to a quarter left the zeroing unfinished at the fall
  of `rst`, 3 mV low.
- A fast tail of four units on attempt 4's netlist, for a faster slew of the integrator at
  10 nA, was worse: sample 4 missed at 10 nA (5.04 mV after `ready`) among the first 7, and the
  run was stopped.
- A split of six clocks of `rst` and ten of `blf` on attempt 3's netlist was worse: 4 of the
  first 13 samples missed at 1 nA, where the core's levels were released a clock earlier, and
  the run was stopped.
- In attempt 3's netlist, `vbl`'s precharge divider first took its switches' drive from `rstb_a`.
  The 40 um top switch slowed that node, and with it the auto-zero's release, and the nominal
  ss_cold output came out 8.6 mV low at `ready`. The divider has its own inverter again.

### Stability of the fast loop

The stability bench probes the fast loop with `blf` high and `rst` low from its operating point,
where no auto-zero has run, so the stored node `gfa` had no level: an off nfet to `pz` left it
300 mV away at ss_cold, and the probe read 7.9 deg. `gfa` is now tied to `pz` unless a reset ended
within some 15 us, through a switch that a 10 Mohm and 2.3 pF timer opens with `rst` and closes
only after `blf` has ended. In the working mode and in the bench it is closed. The fast loop
crosses over at 98 to 119 kHz with 70 to 78 deg, and the working loop keeps 67 to 75 deg
(`signoff sim signoff/norsa.toml stability --corner ss_cold,tt,ff_hot -j 3`).

## Wake-up after a long power-down and after power-up

The wake bench starts enabled and holds `pd` high for 5.1 us, so the holder's stored gates `gw`,
`gfa` and `pz` keep their working levels on their own capacitance. A badge sleeps for seconds,
and it powers up with `pd` high. Two benches cover both. wake_sleep starts its woken channels
from the operating point of power-down (`pd`, `rst_core` and `rst` high, `blf` low), the state
that a long sleep leaves, and lets `pd` fall 0.1 of a clock period after an edge (own row
wake_sleep) or half a period after it (wake_sleep_mid), where `ready` comes 0.4 us sooner
against the channel's slow settling. wake_ramp starts with every node at 0 V and ramps both
rails in 1 us, 200 us or 1 ms (wake_powerup, wake_powerup_200us, wake_powerup_1ms), with `pd`
following VDDD and the leakage ramping with the rails; `pd` falls 5.6 us after the ramp ends,
0.1 of a period after an edge. In both, two channels that stay enabled give the working rest
level at 1 and 10 nA, and each woken channel is judged against it for some 60 us after `ready`.
The crossings configuration holds every crossing of the two supply ends and the two temperature
ends with tt, ss and ff transistors. `make crossings` runs the wake bench and wake_sleep at all
twelve crossings and wake_ramp at the six of its other benches.

The first bench of this kind, wake_start, held one sleep channel and one 1 us ramp per leakage
in a single deck, both with `pd` 0.1 of a period after an edge, and watched 40 us after `ready`.
Runs P and Q are of it.

Before the change (run P, `signoff sim signoff/norsa.toml wake_start --corner tt,ss_cold,ff_hot
--samples 0 -j 3` with the netlists of commit d4655cd) the bench gave these wake-ups (us) and
errors at `ready` (mV), 1 and 10 nA.

| case | tt | ss_cold | ff_hot |
|---|---|---|---|
| sleep | 17.90, 19.13; +1.4, +1.7 | 58.30, 58.30 (end of run); -35.4, -34.3 | 17.90, 17.90; -1.8, -1.5 |
| power-up | 58.30, 58.30; -11.4, -11.1 | 58.30, 58.30; -3.0, -2.1 | 17.90, 17.90; -2.0, -1.7 |

- **Cause.** In power-down `gw`, `pz` and `gfa` have no driven level. After a long sleep at
  ss_cold they sit at 0.57, 0.57 and 0.37 V (operating point of the sleep channel), and after a
  ramp wherever the ramp left them. The working pair starts far from balance with its mirrors empty, rings, and is
  still 27 mV under `gb` when `rst` falls (hand run of the sleep channel at ss_cold with the
  holder's nodes saved). `xcaz` stores that error, and the fast loop settles the output 35 mV
  low. The working loop then needs far more than 40 us to take it back.
- **Fix.** Three nfets hold `gw`, `pz` and `gfa` at `vbl` while `rsw` (`rst_core` or `pd`) is
  high. `vbl` is at VSSA in power-down and follows the fast reference from the fall of `pd`, so
  at the 5th clock edge the auto-zero starts from the two offsets alone, whatever came before.
  They sit at the end of the holder's netlist, so that in a deck of one channel no earlier
  device's mismatch draw moves. The same command after the change (run Q) gives these figures.

| case | tt | ss_cold | ff_hot |
|---|---|---|---|
| sleep, wake (us) | 17.90, 17.90 | 43.38, 19.37 | 17.90, 17.90 |
| sleep, error at `ready`; largest in the 40 us after it (mV) | -0.5, -0.2; 1.9, 3.3 | +0.9, +1.9; 5.5, 5.1 | -1.7, -1.4; 4.1, 4.4 |
| power-up, wake (us) | 17.90, 17.90 | 17.90, 17.90 | 17.90, 17.90 |
| power-up, error at `ready`; largest after it (mV) | +0.3, +0.6; 2.6, 4.0 | -0.0, +0.9; 4.7, 4.2 | -1.7, -1.4; 4.1, 4.4 |

- The wake bench, with its short power-down, gave margins of 5.52 and 2.45 us at ss_cold after
  the change against 5.41 and 2.43 us before (`signoff sim signoff/norsa.toml wake --corner
  ss_cold --samples 0`).
- A 200 us ramp was run once by hand at tt and ss_cold on a copy of the bench with the power-up
  channel at 1 nA and its reference alone, `pd` falling 5.6 us after the ramp. At tt it wakes
  in 17.90 us, 0.8 mV off at `ready` and within 3.2 mV after it. At ss_cold the output is still
  9.7 mV low at `ready` and settles 11.9 us after it (29.77 us). That case is not in CI, because
  the run takes 264 us of simulated time, and its cause has not been traced.

### What the preset left at ss_cold

With the holder's gates preset, the output at `ready` is within 2 mV of rest in every case, but
after a long sleep at ss_cold it then rises by 4.5 mV over some 15 us and leaves the band by
0.5 mV at 1 nA. A hand run of the sleep channel with every node saved (ss_cold, 1 nA) shows the
channel's own slow parts still settling at `ready`, against the enabled reference:

- the unit line `vbp` is 1.7 mV above its final level while it is bypassed, 2.4 mV at `ready`,
  and it decays through its 1 Mohm filter over some 20 us; its diode `nbp` is within 0.2 mV
  once the bypass opens, so the line holds what the reset left on it;
- the filtered gates `gsink` and `vcn` are 6 and 9 mV low at `ready`;
- `vgf` is 10 mV low at `ready`: after a long sleep the inner nodes of the replica's ten-pfet
  stack are pulled down to near threshold when its devices turn on, and the stack starves the
  gate-bias diode for some 20 us after the boost ends.

The fast loop cancels all of these until `ready`, and the working loop near 1.2 kHz does not
follow them afterwards. After the 5.1 us power-down of the wake bench `vgf` is 5 mV low at
`ready` (a hand run with both cases in one deck), and the output stays within 2.0 and 2.4 mV at
ss_cold.

Later hand runs with more nodes saved found the causes behind these readings, in the holder's
mirrors and in the long stacks on the unit lines (the two sections below).

### The working pair's mirrors

Hand runs of wake_ramp at ss_cold, with one power-up channel at 1 nA and its reference and the
holder's nodes saved, compared a 200 us ramp with a 1 us ramp on the netlists of commit 25f4c60.
In power-down the working pair's mirror nodes keep what the ramp left: `da` 75 mV lower and `db`
24 mV higher after the slow ramp. From the fall of `pd` the boost's 0.4 of a unit charges the
100 um2 diodes, so `db` climbs from 0.05 to 0.54 V and `dp` falls from 1.61 to 0.51 V over some
8 us, and they reach their levels only 0.1 us before `rst` falls. The auto-zero from the fall of
`rst_core` therefore ran while they slewed: there `dp` was 74 mV and `db` 21 mV higher after the
slow ramp, `gw` was stored 6 mV below `gb` against 1 mV above it after the fast ramp, and the
output came 9.7 mV low at `ready` against 0.04 mV. After a long sleep at ss the same slewing
left the output rising for some 15 us after `ready`.

While `rsw` is high two more units feed the boost's diode, six times its current in all, and the
tail with it. 4 us after `pd` falls the two ramps then leave the mirror nodes within 0.5 mV of
each other, before the stored gates are let go. In the same hand runs both ramps give -2.17 mV
at `ready` and 2.81 mV after it, within 0.03 mV of each other. The feed draws nothing in
power-down, where `vbn` is at VSSA, and nothing in the working mode. The two devices sit at the
end of the holder's netlist, and the ENC from .noise at ss_cold is unchanged (217.5 and 378.5 e-
at 1 and 10 nA).

With the netlists of commit 25f4c60, the two benches at ss_cold gave (`signoff sim
signoff/norsa.toml wake_sleep --corner ss_cold --samples 0 --at phase=0.1`, the same with 0.5,
and wake_ramp with `--at ramp=1e-6`, `200e-6` and `1e-3`, the deck then with a 40 ns largest
step all through):

| case at ss_cold | wake at 1 and 10 nA (us) |
|---|---|
| long power-down, `pd` 0.1 of a period after an edge | 43.01, 19.38 |
| the same, mid-period | 56.64, 49.05 |
| ramp of 1 us | 17.90, 17.90 |
| ramp of 200 us | 29.54, 79.30 (end of run) |
| ramp of 1 ms | 27.95, 79.30 (end of run) |

With the mirrors charged (run U, commit d43ee9f: `signoff sim signoff/norsa.toml wake_sleep
--corner tt,ss_cold,ff_hot --samples 0 --at phase=0.1,0.5 -j 6`, wake_ramp the same with `--at
ramp=1e-6,200e-6` at a 40 ns largest step and with `--at ramp=1e-3` at a 1 us largest step with
breakpoints every 40 ns from the end of the ramp, and the wake bench at the three corners) every
case wakes in 17.90 us (17.50 us mid-period), and the largest errors after `ready` at 1 and 10
nA are (mV):

| case | tt | ss_cold | ff_hot |
|---|---|---|---|
| long power-down, 0.1 of a period | 1.86, 3.22 | 2.98, 2.28 | 4.07, 4.38 |
| long power-down, mid-period | 2.05, 3.43 | 4.32, 3.23 | 3.65, 3.99 |
| ramp of 1 us | 1.88, 3.24 | 2.84, 2.08 | 4.07, 4.38 |
| ramp of 200 us | 1.89, 3.25 | 2.82, 2.06 | 4.07, 4.39 |
| ramp of 1 ms | 1.91, 3.27 | 2.87, 2.08 | 4.05, 4.38 |
| wake bench, short power-down | 1.83, 2.87 | 2.66, 2.81 | 4.37, 4.69 |

The wake bench's margins before `ready` are 6.79 and 2.93 us at tt, 6.58 and 2.56 us at
ss_cold and 5.64 and 3.28 us at ff_hot (5.51 and 2.45 us at ss_cold before).

### What is left at the slow crossings and at 0.9 MHz

The crossings configuration now has ss at 1.98 V and 0 C (ss_cold_high). With the mirrors
charged, `signoff sim signoff/crossings/norsa_crossings.toml wake_sleep --corner
ss_cold_high,ss_hot_low --samples 0 --at phase=0.1,0.5 -j 2` and the wake bench at the same
crossings give:

| case | ss_cold_high, wake (us) | largest after `ready` (mV) | ss_hot_low, wake (us) | largest after `ready` (mV) |
|---|---|---|---|---|
| long power-down, 0.1 of a period | 48.84, 44.37 | 6.43, 6.89 | 17.90, 19.85 | 2.99, 5.54 |
| long power-down, mid-period | 57.45, 52.80 | 8.04, 7.76 | 17.50, 46.59 | 3.95, 6.07 |
| wake bench | 17.90, 20.05 | 4.55, 6.28 | 17.90, 17.90 | 2.18, 4.97 |

The wake bench misses at ss_cold_high with the netlists of commit 25f4c60 too (6.62 mV at 10 nA),
so that crossing was open before this change and no earlier crossing run had it. Its ramps were
not run at the crossings. The wake bench at 0.9 MHz misses at ff_hot, 5.49 and 5.77 mV after
`ready` and outside the band at the end of the run (57.68 us), and did so with the netlists of
commit 25f4c60 (5.48 and 5.75 mV); the row wake_slow_clock ran at ss_cold alone until then. Both
stand in `signoff/pending`.

Hand runs of the sleep channel at ss_cold_high, mid-period, 1 nA (8.05 mV after `ready`) found
the lines behind it. Pulling one line of the woken channel to the reference's level from the
fall of `rst` on left 3.93 mV for `vbp`, 3.97 mV for `gsink`, 7.46 mV for `vcn` and 2.18 mV for
`vbp`, `vbn`, `gsink`, `vcn`, `gload` and `vcp` together. `vbp` sat 2.0 mV high at the fall of
`rst`, rose to 3.5 mV over the next 3.5 us and took some 25 us to return, while its diode `nbp`
stayed within 0.2 mV: a current of some 3 nA flowed back through the 1 Mohm filter. Moving
groups of its loads onto an ideal copy of `vbp` named the sources: the replica's ten-pfet stack
(4.45 mV left), the holder's tail and limiter-diode stacks (5.30 mV), both (3.47 mV), while the
core bias's feeds and the shaper's tails changed nothing. These long nA stacks settle for tens
of us after a long power-down, and their channel charge moves with them. The holder's preset,
boost and fast tail, which switch at the fall of `rst` and at `ready`, kicked `vbn` by -3.6 and
-1.4 mV in the same way. Attempts 9 to 23 below took these on, and none is kept.

### Lines of their own, tried

Attempt 15 took up attempt 10 whole, after its ENC rise of some 0.5 e- at 10 nA was no longer a
reason to set it aside. A block norsa_slowbias, last in the channel so that no earlier mismatch
draw moved, made two more unit lines from the beta multiplier's gates, each a unit diode at 1 uA
with no filter: `vbps` for the long nA stacks (the replica's ten-pfet stack and its boost, the
holder's tail and its limiter diode's pull-up) and `vbns` for the holder's switched sinks (the
preset, the boost's feeds and the fast tail). `vbp` and `vbn` kept every other load and their
filters. The lines drew 2 uA, 3.6 uW at 1.8 V.

Run X1 is that change alone: `signoff sim signoff/crossings/norsa_crossings.toml wake --corner`
at the three corners and the twelve crossings `--samples 0 --at period=1e-6,1.111e-6`,
wake_sleep at the twelve crossings `--at phase=0.1,0.5`, wake_ramp at ss_cold_high and
ss_hot_low `--at ramp=1e-3,200e-6,1e-6`, and the noise bench at the three corners.

- The ENC from .noise was 215.3, 218.3 and 217.8 e- at 1 nA and 358.3, 379.1 and 340.4 e- at
  10 nA (tt, ss_cold, ff_hot), against 214.7, 217.5 and 217.2 and 357.8, 378.5 and 339.9 e- in
  run T4: 0.6 to 0.8 e- more at 1 nA and 0.5 to 0.6 e- at 10 nA.
- At ss_cold_high the output stayed within 1.92 and 2.66 mV of rest after `ready` after a long
  power-down, 1.90 and 2.58 mV in the wake bench and 1.94 and 2.66 mV after the ramps (1 and
  10 nA). At ss_hot_low the same cases gave 2.86 and 2.18, 2.83 and 1.98, and 2.36 and 2.11 mV.
- At 0.9 MHz at ff_hot the wake bench woke in 19.89 us, within 3.24 and 3.08 mV after `ready`.
- Three crossings that no earlier run had included missed, all at 10 nA: at ff_cold_low (ff,
  1.62 V, 0 C) the wake bench (6.89 mV after `ready`, outside the band at the end of the run) and the
  long power-down (7.22 and 7.18 mV at the two phases); at ss_hot_high (ss, 1.98 V, 70 C) the long
  power-down (5.13 and 5.27 mV) and the wake bench with VDDD at 1.42 V (5.15 mV); at tt_cold_low
  the long power-down mid-period (5.09 mV). The netlists of commit 4a919f5 miss at ff_cold_low
  and ss_hot_high too, and meet at tt_cold_low (run H below).
- The wake bench over the 40 mismatch samples at ss_cold (`signoff sim signoff/norsa.toml wake
  --corner ss_cold --samples 40`, stopped when 26 samples had run) missed in 6 of those 26, at
  10 nA in five of them, the output up to 5.62 mV from its sample's rest after `ready`. At the
  nominal corner the 10 nA channel's largest error after `ready` at ss_cold had grown from 2.81
  to 3.74 mV. Run T4 had all 40 samples settled, 1.70 us before `ready` at least.

### The gate bias's boost release

Hand runs of the wake bench at ff_cold_low with both channels' nodes saved found the cause of
the 10 nA misses. Under the replica's 40-times boost `vgf`, the gate bias of Mf and the Mc, sat
125 mV above its level. When `rst` fell and the boost was cut, `vgf` dropped to 131 mV below its
level within 1.4 us and came back only at the 3 nA of the ten-pfet stack, still 6 mV low at
`ready`. The diode loop crosses over near 70 kHz at 3 nA but above the follower's pole near
0.9 MHz at 40 times that, so `gd` fell faster than `vgf` could follow. At 10 nA `csa`, released
from its hold at the same fall of `rst`, followed `vgf`: it was 62 mV low 5.5 us later and still
rising by 1 mV/us at `ready`, and the shaper passed that slow step to the output, which fell to
6.9 mV below rest 9 us after `ready` and took the working loop's 100 us or so to return. At
1 nA `csa` moves less and within the holder's reach. The netlists of commit 4a919f5 give the
same `vgf`.

Attempts 16 to 22 below let the boost fade instead, on top of the lines of attempt 15. They were
hand runs on copies of run X1's folders, and their figures are the largest errors after `ready`
at 1 and 10 nA. The last, attempt 22, kept the boost's gate `ngb` on `vbps` through a
transmission gate while `rst` was high, and from the fall of `rst` pulled it towards VDDA through
8.5 Mohm onto 2 pF, an RC of 17 us. Over its first 150 mV `ngb` rose at some 55 to 65 mV/us, so
the boost faded by a decade every 1.5 us or so and the loop followed it.

Run X2 is attempt 22 with the gate's nfet driven from `rst`: the three wake benches with the
commands of run X1, wake_sleep at the three corners too. VDDD equals VDDA in all of them but the
wake bench's low-VDDD variants. In those the nfet stayed off at the three crossings at 1.98 V and
0 C with VDDD at 1.42 V, 0.56 V below VDDA and outside the datasheet's 0.2 V: `ngb` sat 0.2 V
over `vbps`, `gd` never charged, and `vgf` was 1 V low at `ready`. Run X3 reran the wake bench
with VDDD at 1.42 and 1.78 V at the three corners and the twelve crossings (`--at
vddd=1.42,1.78`) with the nfet on `rst_a`, an inverter on VDDA: all 60 cases woke in 17.90 us, or
19.89 us at 0.9 MHz, within 4.06 mV of rest after `ready` (ss_cold, VDDD 1.78 V, 1 nA).

In run X2 every case woke in 17.90 us, 17.50 us mid-period and 19.89 us at 0.9 MHz, and the
largest errors after `ready` at 1 and 10 nA were (mV):

| corner or crossing | wake bench, 1 MHz | wake bench, 0.9 MHz | long power-down, 0.1 of a period | long power-down, mid-period |
|---|---|---|---|---|
| tt | 1.67, 1.00 | 1.89, 1.24 | 1.71, 0.94 | 1.87, 0.97 |
| ss_cold | 3.98, 2.76 | 2.73, 1.82 | 4.20, 2.94 | 4.74, 3.17 |
| ff_hot | 2.73, 2.06 | 3.24, 2.73 | 2.71, 2.04 | 2.76, 2.09 |
| ss_cold_high | 0.98, 2.43 | 0.81, 1.82 | 0.56, 2.00 | 0.42, 1.84 |
| ss_hot_low | 3.25, 1.16 | 1.78, 1.33 | 2.84, 0.90 | 3.55, 1.23 |
| ff_hot_low | 3.05, 2.05 | 3.16, 2.31 | 3.00, 2.00 | 3.07, 2.06 |
| ff_cold_high | 2.69, 2.36 | 3.01, 2.78 | 2.79, 2.46 | 2.84, 2.52 |
| ss_cold_rc_low | 3.61, 1.27 | 2.88, 1.39 | 3.62, 1.27 | 3.83, 1.48 |
| ff_hot_rc_high | 3.08, 3.60 | 1.84, 2.43 | 3.24, 3.76 | 3.11, 3.63 |
| ss_hot_high | 1.77, 3.07 | 1.25, 1.94 | 2.07, 3.22 | 1.95, 3.10 |
| ff_cold_low | 3.24, 2.48 | 3.14, 2.59 | 3.34, 2.59 | 3.41, 2.67 |
| tt_cold_low | 2.91, 2.03 | 2.54, 1.81 | 3.17, 2.25 | 3.37, 2.44 |
| tt_cold_high | 1.00, 0.84 | 1.49, 1.13 | 1.21, 0.67 | 1.38, 0.84 |
| tt_hot_low | 2.04, 1.55 | 2.05, 1.19 | 1.86, 1.68 | 1.98, 1.48 |
| tt_hot_high | 0.64, 1.76 | 1.37, 0.92 | 0.51, 1.86 | 0.59, 1.76 |

After ramps of 1 us, 200 us and 1 ms the output stayed within 0.57 and 2.01 mV of rest at
ss_cold_high and within 2.89 and 0.87 mV at ss_hot_low. But the fade moved error from 10 nA to
1 nA at ss_cold: the wake bench there gave 3.98 and 2.76 mV against 2.80 and 3.74 mV in run X1,
and at `ready` the 1 nA output was 3.66 mV low against 2.48 mV. The `.ci/run` of attempt 22 on a
fresh clone of commit 9929251 with an empty HOME (run T5, 25.8 min, exit 2) failed wake_mismatch:
10 of its 80 values were negative, nine of them at 1 nA, and the output came up to 7.09 and
6.76 mV from its sample's rest after `ready` (1 and 10 nA), with many samples 4 to 5 mV low at
`ready` at 1 nA; other runs shared the machine for its last minutes. The same bench with the RC
halved (4.25 Mohm) missed in 5 of the 26 samples that had run when it was stopped, four of them
at 1 nA. Every other spec row of run T5 was met, wake_slow_clock at ff_hot among them, but
enc_10na (379.14 e- at ss_cold), which is pending; its faults part was not read before the log
was overwritten. Commit 9929251 was therefore reverted: the netlists are those of commit 4a919f5
again.

What is left. The wake over the mismatch samples at ss_cold is the binding case: its margin at
10 nA shrinks when the stacks leave `vbp`, and at 1 nA when the boost fades after `rst`, so a
mend must bring the nominal errors at ss_cold at `ready` near 2 mV at both leakages, where the
40 samples spread by some 2.4 mV rms.

### The crossings on the netlists of commit 4a919f5

Run H is of the netlists in use, those of commit 4a919f5: `signoff sim
signoff/crossings/norsa_crossings.toml wake --corner` at the twelve crossings `--samples 0`, which
runs the wake bench at 1 MHz with its low-VDDD and 0.9 MHz variants, and wake_sleep at the same
crossings `--at phase=0.1,0.5`. The largest errors after `ready` at 1 and 10 nA (mV), and the
wake-up (us) where one of them misses 20 us:

| crossing | wake bench | long power-down, 0.1 of a period | long power-down, mid-period |
|---|---|---|---|
| ss_hot_low | 2.18, 4.97 | 2.99, 5.54 | 3.95, 6.07; 17.50, 46.59 us |
| ss_cold_high | 4.55, 6.28; 17.90, 20.05 us | 6.43, 6.89; 48.84, 44.37 us | 8.04, 7.76; 57.45, 52.80 us |
| ff_hot_low | 3.25, 4.11 | 3.09, 3.81 | 2.98, 3.63 |
| ff_cold_high | 3.18, 3.75 | 2.57, 2.99 | 2.49, 2.59 |
| ss_cold_rc_low | 5.08, 4.18; 50.49, 17.90 us | 3.80, 3.16 | 3.45, 2.95 |
| ff_hot_rc_high | 4.84, 6.34 | 5.13, 6.66; 17.90, 20.19 us | 5.33, 6.90; 17.50, 20.08 us |
| ss_hot_high | 8.44, 10.27; 58.30, 58.30 us | 9.16, 11.02; 74.72, 77.52 us | 10.26, 12.28; 80.55, 80.90 us |
| ff_cold_low | 2.54, 5.56; 17.90, 29.13 us | 2.66, 3.89 | 2.67, 3.66 |
| tt_cold_low | 2.29, 3.54 | 2.74, 2.75 | 3.78, 2.59 |
| tt_cold_high | 2.24, 3.34 | 2.45, 3.71 | 2.67, 3.94 |
| tt_hot_low | 2.11, 2.69 | 1.97, 3.06 | 1.74, 3.32 |
| tt_hot_high | 3.25, 5.31 | 3.51, 5.60 | 3.72, 5.86 |

- Six crossings miss: ss_hot_high in every case, ss_cold_high and ss_hot_low after a long
  power-down (ss_cold_high after the short one too), ff_hot_rc_high after a long power-down at
  10 nA and in the wake bench with VDDD at 1.42 and 1.78 V (20.11 and 20.03 us), ff_cold_low in
  the wake bench at 10 nA, and ss_cold_rc_low in the wake bench at 1 nA (50.49 us; 43.81 us at
  0.9 MHz).
- Where an error above 5 mV stands beside a wake-up within 20 us, the output left the band after
  `ready` and came back before 20 us had passed, which the row allows.
- The crossings table of section Crossings, run on the holder before its fast loop was zeroed,
  gave ss_cold_rc_low 2.63 us of margin; the holder's changes since then were judged at the three
  corners and at ss_cold_high and ss_hot_low alone.

### Attempts

Each attempt was first run by hand on a copy of wake_start with the sleep channel at 1 nA and
its enabled reference, at ss_cold (attempt 3 at all three corners). Attempts 1, 2 and 5 were then
run with `signoff sim` on wake_start and the wake bench at the three corners, and attempt 4 on
the wake bench alone. Attempts 6 and 7 were hand runs at ss_cold only. Attempt 8 was run as above
(run U). Attempts 9 to 14 were hand runs of the sleep channel at ss_cold_high, mid-period, at
1 nA and at 10 nA, with .noise of the noise bench at ss_cold; the ENC there was 217.5 and
378.5 e- at 1 and 10 nA before them. Attempt 13 was then run with `signoff sim` on every deck
bench at the three corners, and attempt 14 by hand at ss_cold and ff_hot too. Attempt 15 is run
X1. Attempts 16 to 22 were hand runs of the wake bench at ff_cold_low with both channels, then at
ss_cold, ss_hot_high and ff_hot_rc_high and of wake_sleep at ss_hot_high; attempts 16 and 21 were
also run with `signoff sim` of the three wake benches at the crossings, stopped once they missed.
Attempts 15, 22 and 23 were run on the wake bench over the mismatch samples at ss_cold, attempt 22
in the whole `.ci/run` of run T5.

| n | attempt | result | kept |
|---|---|---|---|
| 1 | `gw`, `pz` and `gfa` held at `vbl` while `rsw` is high | run Q above; sleep at ss_cold 5.5 and 5.1 mV after `ready` | yes |
| 2 | and the replica stack's inner nodes held at VDDA by pfets while `rsw` is high | sleep at ss_cold within 4.4 mV; but the stack now settles from above, `vgf` is 3 mV high at `ready`, and the wake bench misses at every corner (6.4 to 7.8 mV after `ready`) | no |
| 3 | the same, released at the end of the bias boost, 2 us after `pd` falls | 3.1 mV at ss_cold, but 4.7 mV at tt and 6.8 mV at ff_hot | no |
| 4 | attempt 1 with the line filters of norsa_bias bypassed until `ready`, and the holder's preset, boost and fast tail on the unfiltered unit lines | `vbp` within 0.1 mV at `ready`, sleep at ss_cold within 4.4 mV; but `gsink` and `vcn` then pull the output down, and the wake bench misses at ss_cold (6.3 and 7.6 mV) and at 10 nA at tt and ff_hot (5.0 and 5.3 mV) | no |
| 5 | and the core's filter bypasses held until `ready` | `gsink` and `vcn` within 1.2 mV at `ready`, but the output steps 2 mV down just after it; wake_start misses at ss_cold after a sleep at 10 nA (30.4 us) and after power-up (27.4 and 56.8 us), and the wake bench at 10 nA (5.7 mV) | no |
| 6 | attempt 1 with the replica stack's gates on a local filter of `vbp`, 1 Mohm and 1 pF | `vbp` 5.8 mV high at `ready` and the output 14.2 mV off after it: the stack had been pulling the line the other way | no |
| 7 | and the holder's stacks on local filters of `vbp` and `vbn` too | `vbp` 10.9 mV high at `ready`, 26.2 mV after it; the local filters start from VDDA and settle through 1 Mohm | no |
| 8 | the boost's diode fed six times its current while `rsw` is high | sections above: every case at the three corners within 4.7 mV after `ready`; ss_cold_high still 8.05 mV | yes |
| 9 | and the holder's switched sinks and the replica's boost on the unfiltered diode nodes of `vbn` and `vbp` | 9.14 mV at ss_cold_high | no |
| 10 | attempt 8 with the long stacks on a line of their own, an unfiltered unit diode, and the switched sinks on another | 1.83 and 2.43 mV at ss_cold_high, and with the stacks' line alone the wake bench at ff_hot at 0.9 MHz within 3.15 and 2.98 mV; but the ENC rose to 218.3 and 379.1 e-, and the .noise contributions that grew most were the beta multiplier's | no |
| 11 | the stacks' line filtered as `vbp`, 1 Mohm and 6.5 pF, bypassed during the reset | 2.71 and 3.78 mV; ENC 218.0 and 378.8 e- | no |
| 12 | the stacks on `vbp`'s diode node | 2.78 and 3.88 mV; ENC 218.2 and 379.0 e- | no |
| 13 | the switched sinks' line of attempt 10 alone, and `vbp`'s filter at 250 kohm with four times the capacitance | 4.20 and 4.16 mV at ss_cold_high and ENC 217.2 and 378.5 e-; but the larger capacitance no longer settles within the reset, and the wake bench misses at every corner (58.3 us) | no |
| 14 | the switched sinks' line alone | 8.73 and 8.31 mV at ss_cold_high; at ss_cold 4.79 mV after a long power-down mid-period, and the wake bench at ff_hot at 10 nA 5.06 mV: removing the kicks on `vbn` alone made these cases worse | no |
| 15 | attempt 10 as it stood: the lines `vbps` and `vbns` of norsa_slowbias | run X1: ss_cold_high, ss_hot_low and 0.9 MHz at ff_hot met; ENC 0.5 to 0.8 e- up; misses at 10 nA at ff_cold_low, ss_hot_high and tt_cold_low, and in 6 of the first 26 mismatch samples at ss_cold | no |
| 16 | the replica's 40-times boost ended with `rsw`, four clocks before `rst`, and a boost of about four times (w=0.42 l=20) kept until `rst` | ff_cold_low 3.10 and 3.19 mV; but at ss_cold, ss_cold_high and ss_hot_low `gd` had not charged from power-down by then, `vgf` was 330 mV low at `ready` at ss_cold, and the output 21 to 55 mV off at 10 nA | no |
| 17 | the boost at about four times alone (w=0.42 l=20) | ff_cold_low 3.16 and 3.45 mV, with `vgf` still rising at the fall of `rst`; not run at ss, where attempt 16 shows `gd` too slow | no |
| 18 | the boost at some eight times alone (w=0.42 l=8) | ff_cold_low 3.19 and 4.76 mV, `vgf` 90 mV low after the release | no |
| 19 | 0.5 pF, then 1 pF, from `gd` to `vgf` | ff_cold_low 5.20 and 4.60 mV at 10 nA | no |
| 20 | the boost's gate pulled up from the fall of `rst` by a pfet on `vbps`, w=0.42 l=6, onto 1 pF | ff_cold_low 3.37 and 3.49, ss_cold 3.44 and 3.24 mV, but ss_hot_high 4.56 mV at 10 nA | no |
| 21 | the same pfet at l=12, then l=8 | l=12: ff_cold_low 3.22 and 2.89, ss_cold 3.24 and 1.72, ss_hot_high 2.16 and 3.14 mV; but at ff_hot_rc_high 5.52 (wake bench) and 5.64 mV (long power-down) at 10 nA, `vgf` still 18 mV high at `ready`. l=8: ff_hot_rc_high 4.61 and 4.94, ss_hot_high 4.35 and 4.72 mV at 10 nA | no |
| 22 | the pull-up an 8.5 Mohm resistor onto 2 pF, switched on at the fall of `rst` | ff_cold_low 3.26 and 2.50, ff_hot_rc_high 3.08 and 3.59, ss_hot_high 1.78 and 3.08 (wake bench) and 1.96 and 3.11 mV (long power-down mid-period); runs X2 and X3 met every wake case at the three corners and twelve crossings; but run T5 failed wake_mismatch (10 of 80 values) | no |
| 23 | the same with 4.25 Mohm | wake bench over the mismatch samples at ss_cold: 5 of the first 26 samples miss, four at 1 nA | no |

A current pull-up from `vbps` scales with the unit current and the capacitor with the corner, so
the fade that suited ss at 1.98 V and 70 C was too slow for ff at 1.98 V and 70 C with resistors
high; with the resistor the rate moved only with the corner's resistors and capacitors and with
VDDA less `vbps`. None of attempts 15 to 23 kept the wake over the mismatch samples, so none is
kept, and the crossings and the 0.9 MHz wake at ff_hot stay in `signoff/pending`
(wake_crossings, norsa:spec:wake_slow_clock).

## Simulation cost

A CI run took 67.7 min before this change. Every transient bench now has its own largest step,
KLU, and its first pulse 5 us after the operating point, which already starts the channel
settled: the baseline over 1-3 us and 28-30 us agreed to 7 digits at tt and in two mismatch
samples at ss_cold. KLU breaks .noise, so the noise decks switch to it with `option klu` after
their .noise runs; `reset` drops the option, so the stability bench sets it again. Each bench
was run once at tt at its old and new settings with `signoff sim signoff/norsa.toml BENCH
--corner tt`.

| bench | old step, length | new | figures at tt, old and new |
|---|---|---|---|
| gain | 2 ns, 56 us | 10 ns, 29 us | gain_2fc 29.3687, 29.3793 (+0.04%); gain_15fc 29.5207, 29.5672 (+0.16%); peak_ns 508.67, 508.82 |
| undershoot | 2 ns, 80 us | 10 ns, 45 us | undershoot_pct 0.0645, 0.0652; undershoot_1na_pct 0.0264, 0.0269; overload_recovery_us 3.47, 3.25 |
| noise | 2 ns, 34 us | 10 ns, 9 us | enc_e 214.66, 214.58; enc_10na_e 357.68, 357.57 |
| polezero (40 samples at tt) | 2 ns, 40 us | 10 ns, 25 us | worst undershoot_pct 0.03949, 0.03990 |
| baseline | 5 ns, 30 us | 10 ns, 4 us | vout_mv and holder_offset_mv identical in 3 samples at ss_cold |
| power | 5 ns, 30 us | 10 ns, 4 us | active_uw 143.304, 143.304 |
| powerdown | 10 ns, 20 us | 20 ns, 4 us | ipd_na 0.7358, 0.7353 |
| startup | 5 ns, 24 us | 10 ns, 24 us | bias_pd_us 0.454, 0.445 |
| stability | AC | KLU | all twelve figures identical |
| model, channel run | 2 ns, 93.5 us | 5 ns | gain_error_pct 0.455, 0.483; rate_gain_pct -0.503, -0.504 |
| model, core and shaper runs | 5 ns | 10 ns | |
| wake | 5 ns, 56 us, four channels | 20 ns, 64 us, two channels | ready_margin_us 4.30, 4.31 and 2.08, 2.07 against 5 ns (ss_cold, same netlist) |

- Each fault reruns its row alone at the three corners, on the bench that its row lives on:
  long_mc and missing_mc the undershoot bench, half_c1 gain, open_startup startup, small_cint
  stability and single_sync the sequencer. With the shorter decks the six faults took 128 s of
  wall time in run S.
- overload_recovery_us crosses its band on a slow tail, so it moves with the step whatever it is:
  3.08, 3.47, 3.79 and 3.25 us at 1, 2, 5 and 10 ns. Its limit is 10 us.
- The 1 nA tail windows keep their 19.5 us, because the tail's minimum lies at their end.

### The wake decks

With wake_start added, the first `.ci/run` of the holder's preset took 39.1 min on 8 cores with
249 min of user time (run T1), and its 46 wake runs took 8,933 s of wall time between them. One
ngspice of the wake deck at ss_cold took 175 s alone on the machine of this change, against the
81 s of the table below, which was measured on another. The clock ran through the 40 us after
`ready`, and the 3 ns edges of every period forced short steps. The clock now stops two periods
after `ready`, when the sequencer holds every output and nothing in the channel depends on it,
and the largest step is 40 ns. wake_start took the same settings, and its rows came first among
the own rows, so that its three long runs started early; the rows of its successors do. Each
setting was run once at ss_cold with ngspice on a copy of the run folder, the reference with the
clock stopped.

| wake deck at ss_cold | s alone | ready_margin_us, 1 and 10 nA | error at `ready` (mV) | largest after `ready` (mV) |
|---|---|---|---|---|
| 20 ns, clock running | 175 | 5.522, 2.453 | -1.646, -0.970 | 1.981, 2.418 |
| 20 ns, clock stopped | 121 | 5.522, 2.453 | -1.646, -0.970 | 1.981, 2.417 |
| 40 ns, clock stopped | 83 | 5.512, 2.446 | -1.649, -0.954 | 1.981, 2.392 |
| 2 ns, clock stopped, reference | 529, beside two other runs | 5.506, 2.462 | -1.642, -0.987 | 1.976, 2.426 |

| wake_start at ss_cold | sleep, wake (us) | sleep, largest after `ready` (mV) | power-up, ready_margin_us | power-up, largest after `ready` (mV) |
|---|---|---|---|---|
| 20 ns, clock running (run Q) | 43.38, 19.37 | 5.471, 5.092 | 5.162, 1.944 | 4.702, 4.167 |
| 40 ns, clock stopped | 43.49, 19.39 | 5.485, 5.115 | 5.174, 1.937 | 4.688, 4.176 |
| 5 ns, clock stopped, reference | 42.74, 19.32 | 5.404, 5.044 | 5.150, 1.969 | 4.588, 4.077 |

The wake-ups after a long sleep at ss_cold, 1 nA, are the crossing of a slow rise that peaks
within 0.5 mV of the band, so they move by 0.7 us with the step; every other figure is within
0.1 mV and 0.07 us of the 5 ns run.

wake_start is now split into wake_sleep and wake_ramp, each with two woken channels and their
two references, and with the same step and clock; wake_ramp's clock starts when the ramp ends.
A ramp of 1 ms at 40 ns takes 25,000 steps while nothing but the rails moves, so the deck was
first given a largest step of 1 us and a pulse source with a breakpoint every 40 ns from the end
of the ramp on. Hand runs of its power-up channel at 1 nA with its reference, at ss_cold with the
mirrors charged and a 1 us ramp, gave:

| wake_ramp at ss_cold, 1 us ramp | error at `ready` (mV) | largest after `ready` (mV) |
|---|---|---|
| 2 ns largest step, reference | -2.165 | 2.812 |
| 40 ns largest step | -2.171 | 2.810 |
| 1 us largest step, breakpoints every 40 ns from the end of the ramp | -2.164 | 2.858 |

The breakpoints kept the figures within 0.05 mV of the 2 ns run and halved the time of a 200 us
ramp, but in the `.ci/run` of commit d43ee9f (run T3) the 200 us ramp at ss_cold stopped at
`ready`: XSPICE stepped back by 0.9 ns after d_cosim had advanced, and the Icarus shim refused the
time reversal, so the row wake_powerup_200us gave no value there. The deck now takes 40 ns from
the start, as every other wake deck.

The CPU seconds below are user time of `signoff sim` runs of one bench at a time on the
machine of the earlier change with other jobs running, so read them as ratios within about 30%. The wake figure is the
user time of the third attempt's 41 runs divided by 41; one ngspice of the wake deck alone took
81 s of user time with KLU against 99 s without.

| bench or fault | runs in CI | CPU s a run, old | CPU s a run, new | CPU s in CI, new |
|---|---|---|---|---|
| gain | 3 | 219 | 30 | 90 |
| half_c1 (gain) | 3 | 219 | 30 | 90 |
| undershoot | 3 | 349 | 34 | 103 |
| long_mc, missing_mc (undershoot, layout redrawn) | 6 | 349 | 34 | 206 |
| noise | 3 | 174 | 30 | 90 |
| baseline | 40 | 22 | 4.1 | 165 |
| polezero | 40 | 61 | 10.2 | 410 |
| power, powerdown | 1, 2 | 16, 7 | 5.5, 3.0 | 12 |
| stability | 3 | 29 | 24 | 72 |
| small_cint (stability) | 3 | 29 | 24 | 72 |
| startup | 3 | 65 | 30 | 91 |
| open_startup (startup) | 3 | 65 | 30 | 91 |
| model | 3 | 331 | 159 | 477 |
| wake, with its VDDD and clock variants | 8 | about 570 (four channels, 5 ns) | 107 | 856 |
| wake_mismatch | 40 | | 107 | 4,280 |
| wake_sleep, four channels (one run beside four others) | 6 | | 141 | 846 |
| wake_ramp, four channels, ramps of 1 us, 200 us and 1 ms (one run each beside four others) | 9 | | 134, 225, 566 | 2,775 |
| core (norsa_core) | 3 | about 28 | 28 | 83 |
| total | | | | 10,809 s (3.0 h) |

The sequencer and flow command benches and the layout checks are not in the table. The sum is
3.0 h against an aim of 1.5 h, and the 40 wake samples are 40% of it. On a 2-core machine that
is about 1.5 h of simulation. The three 1 ms ramps are the longest single runs, some 9.5 min
each, and their rows come first. The whole `.ci/run` on a fresh clone of commit f43c14b with an
empty HOME (run T4 of the README) took 16.7 min on 8 cores, with 120 min of user time; the
sign-off's spec check took 873 s and its faults 84 s. Run S, on commit 66159b3 before the wake
decks of this section, took 16.1 min with 103 min of user time. The table's figures, taken with
other runs beside them, sum to more than that user time.

Run S found the worst undershoot at 1 nA over mismatch at 0.70% (sample 25), where run R had
0.039%. The hold switch added to norsa_core_bias moves the mismatch draws of every device after
it, the core's included, so the 40 samples are other parts. A scratch run of the polezero bench
over the 40 samples with the holder of run R and the new norsa_core_bias gave the same 0.70%, so
the holder is not the cause.

## Design failures and fixes

- **Replica offset.** The first replica was one tenth of the core, with 0.8 um load fingers. It
  put `vrep` 8 mV above `vin` at tt, because narrow pfets carry more current than their width
  says. Every branch device of the core is now made of equal fingers, the replica copies whole
  fingers, and it takes the core's own gate levels. `vin - vrep` is 0.02 mV (baseline bench).
- **vgf rang after each pulse.** The pulse on `csa` reached `vgf` through the gates of the
  seventeen triode devices, and the diode loop rang for several microseconds. `vgf` got 2 pF of
  decoupling, the follower two units and the diode node 0.2 pF, which damps the loop.
- **Low amplifier gain.** The fold node sat at 0.15 V, at the sink's saturation voltage, so
  only 83% of the charge reached Cf. The cascode gate was raised to put the fold node near
  0.33 V and the cascode got L = 1 um.
- **Peaking time 659 ns at tt.** The amplifier's rise is about 110 ns, not 48 ns, because gm1
  is 0.66 to 0.75 mS and the load at `csa` is near 2.5 pF. tau1 and the ladder were scaled to
  0.75 of the plan and C1 set to 0.223 pF, for 495 ns and 29.1 mV/fC at tt.
- **Supply power at the limit.** The first channel drew 150 uW. Sharing the core's gate levels
  with the replica and trimming the two mirror diodes took it to 132 uW. The later two-finger
  replica brought it back to 146 uW.
- **ENC of 428 e- at tt.** The reference runs at 0.25 uA a branch, and its noise reached every
  mirror. The fold sink, an nfet whose kit thermal noise is about three times the long-channel
  value, was the largest single source at 188 e-. The sink got 0.1 V of resistor degeneration,
  and the bias block filters both lines near 10 kHz with a bypass during reset. The ENC came to
  201 e-. Filters on the cascode gates saved only 13 e- once the lines were filtered, so they
  were taken out for the wake-up.
- **48 uA in power-down.** Pulling the level-shift amplifier's output to VDDA fed a loop back
  through its input pair into its mirror. The pfet stacks are now cut at their sources instead.
- **Wake-up of 55 to 72 us.** The filter capacitors of the bias lines and of the sink and load
  gates were charged by 1 uA diodes. The replica slewed `vrep` with 0.45 uA, and the level-shift
  amplifier slewed its gates with 0.12 uA. During the first 2 us after `pd` falls, extra diode
  copies now take about nine times the current at the same density, and the bypass holds until
  `rst` falls. The replica runs at two fingers in ten, and the level-shift amplifier has a full
  unit in its tail with 300 kohm of degeneration. The wake-up is now set by `ready` at 15.9 us.
- **Kick when the boost switched out.** Copies made as multi-finger devices did not match the
  single-finger originals in the kit model, so the lines stepped by 6 mV. Feed devices on the
  shared lines also dropped into triode as their switches opened, and their gate charge kicked
  the lines. The copies are now separate single-finger instances, and the boost feeds are
  resistors off the shared lines.
- **459 nA in power-down at ff_hot.** A short boost switch leaked 13 nA into the sink's diode
  node, which the sink multiplies by 22. The switches are now 1 um long and the node is clamped
  in power-down, for 56 nA in all.
- **Shot noise 4.4% high.** The noise resistor of the first detector model had temp=27, which
  this ngspice counts from 27 C, so it ran at 54 C. A deck of known answer showed it, and the
  model now uses temp=0.
- **The first noise bench gave no result.** Its operating point failed after the transient,
  and a `save` line had removed the noise vectors. The bench now runs .noise first, with its own
  AC reference source.
- **A pole-zero fault that the undershoot row cannot see.** One Mc too few is a 6% error of the
  zero, but at 10 nA the reset pole is near 0.3 us, as fast as the shaping, so its tail merges
  into the pulse. The undershoot stays at 0.0007%, and at 1 nA it rises only from 0.14% to
  0.46%. The fault stays in as a listed miss. The project adds its own row, undershoot at 1 nA,
  and a second fault that it catches: Mc drawn at L = 10 um while Mf stays at 5 um.

- **csa-x coupling of 53 fF in the first drawn core.** The Cc top plates were joined in met4
  over one met3 sheet that carried csa, and Magic counts met4 over met3 as coupling even through
  the capm; the x and csa tracks of the Mc rows also ran side by side 0.23 um apart. Each MIM
  unit now has its own plate (capm + 0.14, the plates 1.32 apart for capm.2b) strapped to its
  neighbours, x runs in met4 in 3.6 um gaps with no met3 under it and reaches each Cc by a short
  stub from one via3 at its capm edge, the Mc columns are mirrored so that neighbouring strips
  carry the same net, and a vssa track lies between the x and the csa tracks. The coupling is
  11.7 fF, 5.8 fF of it in the Mc rows (`signoff extract signoff/norsa_core.toml`, Cw csa x).

- **A wake-up after a long power-down or a supply ramp.** The holder's stored gates `gw`, `pz`
  and `gfa` had no driven level in power-down, and the wake bench held `pd` high for only 5.1
  us, so it never saw them start elsewhere. After a long sleep the output was 35 mV low at
  `ready` at ss_cold, and after a 1 us ramp 11 mV low at tt (run P). They are now held at `vbl`
  until `rst_core` falls, and wake_sleep and wake_ramp cover both cases (section Wake-up after a
  long power-down and after power-up).

- **The working pair's mirrors during the auto-zero.** With the stored gates preset, the mirror
  nodes of the holder's working pair still slewed from their power-down levels at 0.4 of a unit
  through most of the auto-zero, so the stored balance followed the sleep or the ramp: 9.7 mV
  low at `ready` after a 200 us ramp at ss_cold, and a rise after `ready` after a long sleep at
  ss. The boost's diode is now fed six times its current while `rsw` is high (section Wake-up
  after a long power-down and after power-up).

## Block notes

- **Drawn core.** `layout/norsa_core.py` (`make gds`) draws norsa_core with klayout.db in four bands: M1,
  Mcasp and Mload in one n-well; the ten sink resistors beside M1; the sink and Mcasn; the
  reset switches under the 5 x 9 Mf/Mc array; and on top the 5 x 9 MIM array. In both arrays
  Mf and Cf sit at the centre, the sixteen copies in rows of 5, 7 and 5 around them, and
  dummies on the ring and the four inner corners (MOS dummies with every terminal on vssa, MIM
  dummies with the top plate on csa, which LVS drops). With 250 fF units and 4/5 um Mf and Mc
  the cell is 17,461 um2 (`signoff run signoff/norsa_core.toml`). Magic writes the sink resistors as `sky130_fd_pr__res_high_po_0p35 l=22`; signoff's
  LVS reads that name as res_high_po with w = 0.35, so the schematic keeps
  `sky130_fd_pr__res_high_po w=0.35 l=22`. The same run passes DRC, LVS and core_stability,
  with the 2 pF detector and the project's bias, replica and shaper leaves around the
  extraction, and reads 13 to 14 fF from csa to x outside Cc (coupling bench). Magic does not
  check the drawn implants, so the script checks them before it writes the GDS: nsdm or psdm
  must enclose every diffusion and tap by 0.125 um (n/psdm.5a and 5b), except beside a butting
  tap or diffusion. The implant of each diffusion and tap is drawn at least 0.13 um past it,
  and the switch row's one nsdm runs 0.13 um past the end switches.
- **Switch pitch.** With 3/3.75 um units the Mf/Mc array narrowed under the seventeen reset
  switches, whose rsw bar then reached the vssa spine, and LVS found vssa and rsw shorted. The
  switch pitch is 2.75 um. A trial with 5/6.25 um units shorted vfb to x in the array and was
  not pursued.

- **Bias.** The first start-up fed its start node from vp and took 8 us at ss_cold, because
  the sense tripped while vp was still near the rail. A second, with an nfet off-detector, drew
  3.7 nA at ff_hot, or with a stacked detector started in 11 us on the ss_cold ramp. The final
  start-up senses vp - vn with a pfet and injects from vp, and nothing of it conducts once the
  reference runs. Transients of the bias use 5 ns steps, because trapezoidal integration with
  20 ns steps made the unit current alternate by 2.5%. The unit current has about 10% sigma
  in a 12-sample mismatch run of the block; three larger mirror sizes slowed the start-up and
  were reverted.
- **Shaper.** A single wide pfet on vbp gave 3.15 uA instead of 4, so the tail and pull-up are
  separate units. Cm = 0.25 pF gave a 2 MHz crossover and a 55 mV dip at `x`, so Cm is 65 fF.
  Degeneration of 150 to 200 kohm in the mirror moved it into triode at ss_cold; 70 kohm with
  8 um loads keeps the systematic offset near -1 mV. The op amp's input noise is 29 to 40
  nV/rtHz against a block target of 15, which costs about 35 e- at tt; three attempts (long
  loads, a degenerated mirror, more current in the first stage) did not reach the target
  within the current budget.
- **Sequencer.** Icarus 13 returned 1 from `$isunknown` on a concatenation of known values,
  so the reset check uses a reduction XOR against x instead.

## Baseline dispersion

The output baseline moves with every offset between the level-shift reference, the shaper's
virtual ground and the copy of `vin`, and with the follower's V_SG. The locked row is the sigma
of `vout_mv` over 40 fixed-seed samples at ss_cold (`signoff sim signoff/norsa.toml baseline
--corner ss_cold --samples 40`), which gave 9.30 mV before the changes below.

### Breakdown

Each group was measured alone on the same 40 seeds. The sample decks that signoff wrote for the
run above (run.sp and cells.spice of each sample) were run again with ngspice in a scratch
folder, with `mult=1e12` added to every kit device outside the group. The kit divides each
device's mismatch draw by sqrt(mult) and uses mult for nothing else, and every draw is still
made in the same order, so the group keeps exactly the draws of the full run. The full netlist
run this way gave 9.30 mV, the same as signoff. The groups add in quadrature to 9.1 mV.

| group | devices | sigma at vout |
|---|---|---|
| level-shift amplifier, all | xmlsa, xmlsb, their degeneration, mirror and tail | 7.56 mV |
| of which the mirror | xmlsma, xmlsmb (nfet 2/4) | 6.29 mV |
| of which the input pair | xmlsa, xmlsb (pfet_01v8_lvt 4/2) | 3.36 mV |
| bias block, all | norsa_bias | 4.07 mV |
| of which the beta-multiplier mirror | xm3, xm4 (pfet 4/2) | 3.35 mV |
| of which xm1, xm2 and R | | 1.76 mV |
| of which the vbp line | xmp1 to xmp4, xmpd | 1.15 mV |
| of which the vbn line | xmn1 to xmn4, xmnd | 0.04 mV |
| level-shift copy into x | xmlsp1, xmlsp2 against xmlsc1, xmlsc2 | 1.79 mV |
| follower | buffer xmfol | 1.49 mV |
| op amp input pair | shaper xm1, xm2 | 1.26 mV |
| Mc against Mf | core xmf, xmc1 to xmc16 | 1.07 mV |
| op amp mirror and its resistors | shaper xm3, xm4, xrs3, xrs4 | 0.71 mV |
| follower current source | buffer xmsrc | 0.64 mV |
| vin against vrep, M1 and its copy | core xm1, replica xmr | 0.49 mV |
| R1 | shaper xr1_1 to xr1_6 | 0.39 mV |
| Rt | replica xrls1 to xrls8 | 0.36 mV |
| core gate levels | norsa_core_bias | 0.30 mV |
| fold sinks, cascodes and loads | core and replica | 0.14 mV |
| rest of the op amp | shaper tail, output stage | 0.08 mV |
| vgf diode and follower, capacitors | | below 0.01 mV |

- The level-shift amplifier's offset at `vt` was 10.5 mV rms, and `o` moves by R1/Rt = 0.75
  times that. Its input pair carries 300 kohm of degeneration, which brings its
  transconductance to about 3 uS, while the mirror was not degenerated. The mirror's offset
  therefore reached the input about five times over.
- The unit current of the beta multiplier has 4.8% sigma at ss_cold (`vr` in the same run). It
  moves the follower's V_SG by 5.9 mV rms, and `o` by 1.8 mV the other way, because `vrep`
  and with it `o` = vrep/4 fall as M1's copy takes more current. In weak inversion the unit
  current moves by the mirror's current error divided by ln K, so the 2.07 mV sigma(VT) of each
  4/2 mirror device dominates.
- The op amp input pair (1.1 mV at `x`) and the follower (1.5 mV) match the plan's budget.

### Changes

- The level-shift amplifier's mirror is now degenerated by 300 kohm per side, the same as the
  pair, and both are larger (pair pfet_01v8_lvt 16/4, mirror nfet 8/4). The tail current and the
  pair's transconductance are unchanged, so the loop keeps its speed. The mirror sources sit
  0.12 V above VSSA at ss_cold. There `ota` rests at 0.21 V, as before the change, so the
  output device of the mirror has only 0.09 V of V_DS at ss_cold. The amplifier still holds
  `vt` 6.7 mV below `vrep` on average over the 40 samples, against 10.7 mV before the change.
- The beta multiplier has K = 16 (sixteen unit copies in xm2) in place of 4, and R1 of the bias
  is 1195 squares, for the same active power at tt. The mirror keeps its unit geometry.

### Attempts

Every figure is the 40-sample sigma from `signoff sim signoff/norsa.toml baseline --corner
ss_cold --samples 40`, and the ENC is `signoff sim signoff/norsa.toml noise --corner tt`. Note
that a device added to a netlist shifts the mismatch draws of every device after it, so each
attempt sees other draws from the same seeds, and a 40-sample sigma is itself uncertain by
about 11%.

| attempt | baseline sigma | ENC at tt | active power at tt | result |
|---|---|---|---|---|
| before | 9.30 mV | 229.9 e- | 145.8 uW | |
| level-shift mirror degenerated, pair and mirror larger | 5.88 mV | 230.8 e- | | kept |
| and K = 8 with the beta-multiplier mirror at 8/4 | 5.10 mV | 238.5 e- | 145.3 uW | mirror reverted |
| K = 8 with the unit mirror (a scratch copy) | | 231.3 e- | | |
| K = 16 with the unit mirror, R at 1240 squares | | 232.1 e- | 140.0 uW | current 4% low |
| K = 16, R at 1195 squares | 4.60 mV | see below | 145.2 uW | kept |

- **ENC rose with a larger beta-multiplier mirror.** With xm3 and xm4 at 8/4 the ENC at tt
  rose by 8.6 e-, although the level-shift change alone moved it by 0.8 e- and K = 8 alone by
  1.4 e-. The cause was not isolated. The copies on the vbn line stay at the unit 4/2, so the
  mirror no longer matches them in geometry. A larger K cuts the same share without touching
  the unit geometry, so the mirror went back to 4/2.
- **Start-up at ss_cold.** The sixteen xm2 units load `vn` with four times the gate area, and the
  reference now settles 1.8 us after the end of the 10 us ramp at ss_cold, where it settled
  within the ramp before (startup bench).
- The copy into `x` (1.79 mV) and the follower (1.49 mV) are the largest shares left. Two more
  long pfets in each copy stack would halve the first, but they double the gate load on `ota`,
  which the wake-up must slew, and were not tried.
- **A step test of the level-shift loop.** Before the 3 pF at `ota` (see Replica loops), a
  scratch copy of the baseline deck without mismatch drew a 20 nA step from `vt`. With the
  16/4 pair and the plain degenerated mirror, `vt` overshot by 14.7 mV and rang at 0.5 MHz
  for 8 us at ss_cold, where the loop before the baseline work overshot by 8.4 mV and settled
  in 1.5 us. The pair's gate load had brought the `vt` pole down to the crossover, and the
  degenerated mirror added a pole near 0.7 MHz. An alternative kept the loop fast with a pair
  of 8/2 and a 2 pF bypass across each mirror resistor, and gave 5.83 mV (40 samples,
  schematic). It was not taken, because the 3 pF at `ota` settles the 16/4 version with a
  lower sigma.
- The group breakdown was repeated once on the 16/4 version (4.60 mV in all, schematic): bias
  block 3.20 mV, copy into `x` 1.97 mV, level-shift amplifier 1.23 mV, follower 1.11 mV and op
  amp input pair 1.10 mV. It was not repeated after the 3 pF was added.

## Gain against charge and leakage

The landed channel gave 29.08 and 30.53 mV/fC at 2 and 15 fC with 1 nA of leakage, and 30.99
and 32.15 mV/fC with 10 nA, a spread of 10.6% at tt (scratch copy of the gain bench with a
second channel at 10 nA, not kept). A dosimeter's energy scale is this gain, so we traced the
spread to its cause with block runs. The gain bench now carries the 10 nA channel and prints
`gain_spread_pct`, the largest of the four gains over the smallest, less one. The stretch row
gain_spread holds it to 1.5%.

### Cause

Every block run below is a scratch deck at tt, not kept. The core run feeds the current that
the core delivers into `x` (the real shaper holds `x`) through an ideal linear copy of R1 C1 and
the ladder, and divides its peak by that of 16 times the detector pulse through the same copy.

| run | 2 fC, 1 nA | 15 fC, 1 nA | 2 fC, 10 nA | 15 fC, 10 nA |
|---|---|---|---|---|
| channel, mV/fC | 29.08 | 30.53 | 30.99 | 32.15 |
| core transfer into an ideal shaper | 0.909 | 0.946 | 0.962 | 0.989 |
| shaper and buffer alone, ideal 20 ns pulse of 16 Q into `x`, mV/fC | 33.26 | 34.64 | 33.53 | 34.88 |

- The core accounts for 8.8 of the 10.6%. Its charge transfer at signal frequencies rises with
  the leakage and with the charge.
- The amplifier drives C_L = (N+1) Cf + Cp at `csa`, where Cp is parasitic, and the sources of
  Mf and Mc add G = (N+1) g_s, where g_s is about I_F/U_T. The transfer into `x` is
  N/(1 + s C_in (s C_L + G)/((s Cf + g_s) gm1)). Without Cp the ratio (s C_L + G)/(s Cf + g_s)
  is N+1 at every frequency and the rise is C_in (N+1)/gm1. Cp adds s Cp/(s Cf + g_s), which
  slows the rise only where g_s is small against ω Cf. At 1 nA and 2 fC it counts in full. At
  10 nA, and during the large current that a 15 fC pulse drives through Mf, it drops out, so the
  ballistic deficit falls with leakage and with charge.
- Cp is mostly the gate capacitance of the seventeen Mf and Mc units. Device probes in a
  transient gave, for one 4/5 um unit at 1 nA, C_gs = 30 fF, C_gd = 17 fF and C_gg = 61 fF, so
  about 0.5 pF reached `csa` beside 60 fF of wire estimate. An extra 0.5 pF at `csa` raised the
  spread of the core transfer from 8.8% to 14.1%, and removing the 60 fF lowered it to 8.1%.
- `csa` falls 107 mV for 15 fC instead of Q/Cf because Mf discharges Cf during the rise. Mc
  copies that current into `x`, so this alone loses no charge.
- With the op amp made ideal, `o` was exact to 0.1% between 2 and 15 fC. Under a 20 ns edge the
  real op amp gave a 9.6% taller `o` at 15 fC, with `x` dipping 102 mV, but fed by the core's
  own edge its share was below 0.05%.
- The rest is in the buffer. Its follower gain rose from 0.950 at 2 fC, 1 nA to 0.961 at 15 fC,
  10 nA, and its input capacitance added 0.3% at `sh` (core of 2/2.5 um and 150 fF units).

### Attempts

Each line is the same scratch core run at tt, with the channel's spread from the same deck.

| change to the landed core | core transfer spread | channel spread |
|---|---|---|
| none | 8.8% | 10.6% |
| Cf and Cc units 150 fF | 4.6% | 6.2% |
| Mf and Mc 2/2.5 um | 2.7% | 4.4% |
| Mf and Mc 2/2.5 um, units 150 fF | 1.7% | 3.3% |
| Mf and Mc 1.4/1.75 um | 1.7% | 3.3% |
| Mf and Mc 2/2.5 um, units 200 fF | 1.1% | 2.7% |
| Mf and Mc 1.4/1.75 um, units 150 fF | 1.1% | 2.7% |
| Mf and Mc 3/3.75 um, units 200 fF | 1.9% | 3.4% |
| Mf and Mc 3/3.75 um, units 250 fF | 1.2% | 2.7% |

- Every Mf size keeps the W/L of 0.8, so Mf carries the same current at the same V_GS and the
  operating point holds. A smaller unit has more mismatch between Mc and Mf (2.9 times the
  sigma of the 4/5 um unit at 1.4/1.75 um, 2 times at 2/2.5 um, 1.33 times at 3/3.75 um).
- The first pick was 2/2.5 um with 200 fF units and 7% longer R2 and R3. It gave 2.68% at tt,
  2.50% at ss_cold and 2.78% at ff_hot (gain bench) and an ENC of 233.6 e- at tt, but the
  output baseline rose to 9.59 mV rms against 9.30 mV for the landed channel (baseline bench,
  40 samples, ss_cold). The baseline row has too little margin for that, so we went to
  3/3.75 um with 250 fF units, which gives the same spread and 9.39 mV.
- With 250 fF units the shaper's feedback factor is lower and the shaper is slower. That gives
  back the 18 ns that the faster amplifier took off the peak, so R2 and R3 keep their landed
  lengths (497.7 ns at tt).
- A follower of 200/1 um held its gain to 0.975 within 0.1%, but its larger input capacitance
  made `sh` 1% taller at 15 fC, and the channel spread was 2.2% (scratch copy of the buffer
  with the 2/2.5 um, 200 fF core). With an ideal buffer the final core gives 31.50, 31.50,
  31.67 and 31.88 mV/fC, a spread of 1.2%. The buffer is not changed here, and the 1.5% row
  stays open with 2.7% at tt.

### Failures and fixes

- **Peaking time 477 ns at tt.** The faster rise of the amplifier with 2/2.5 um units and
  150 fF took 18 ns off the peak (gain bench, tt). Longer R2 and R3 brought it back first, and
  the 250 fF units later made that unnecessary.
- **Wake-up of 21.1 us at ss_cold.** The replica's diode was first changed to the 2/2.5 um unit
  as well. `vgf` then came out of the reset 5.6 mV above its rest level, and the output reached
  5 mV of its final value 20.8 us (1 nA) and 21.1 us (10 nA) after `pd` fell (wake bench,
  ss_cold). The same small diode with 100 fF units gave 20.9 us, and 4/5 um units with 200 fF
  gave 13.9 us, so the diode unit was the cause. The diode keeps its twelve 4/5 um units, of
  the same W/L as Mf.

### Result

The core changes are Cf and the sixteen Cc units from 6.92 to 10.94 um square (100 to 250 fF),
and Mf and the sixteen Mc from 4/5 um to 3/3.75 um. The replica, the shaper and the buffer are
unchanged. Every figure below comes from `signoff sim signoff/norsa.toml BENCH --corner CORNER`
on the schematics, the power from the power bench at tt. The units later went back to 4/5 um,
because the pole-zero ratio matched worse with the smaller ones ("Pole-zero matching over the
mismatch run"), so the spread of the channel as built is the one the README gives.

| row, figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_2fc, mV/fC | 29.99 | 26.65 | 33.95 |
| gain_15fc, mV/fC | 30.26 | 26.88 | 34.25 |
| gain_2fc_10na, mV/fC | 30.38 | 27.04 | 34.28 |
| gain_15fc_10na, mV/fC | 30.81 | 27.36 | 34.83 |
| gain_spread (stretch, 1.5%) | 2.73% | 2.67% | 2.61% |
| peaking_tt and peaking, ns | 497.7 | 619.1 | 392.2 |
| undershoot | 0.024% | 0.016% | 0.040% |
| undershoot_1na | 0.0082% | 0.0027% | 0.0062% |
| enc, e- rms | 238.5 | 241.6 | 241.8 |
| wake, us | 15.90 | 16.04 | 15.90 |
| csa_stability, deg | 109.1 | 113.4 | 105.8 |
| shaper_stability, deg | 88.4 | 95.8 | 81.4 |
| active_power, uW | 145.8 | | |

- baseline_sigma is 9.39 mV rms at ss_cold (40 samples, `--samples 40`).
- Mf rests at 50 mV of V_DS at 1 nA and tt (gain bench), against 43 mV before.
- `csa` falls to 0.500 V at the 15 fC peak with 10 nA at ss_cold (undershoot bench).
- ENC rose with the unit size, 230.6 e- with 150 fF and 234.3 e- with 200 fF units (both with
  2/2.5 um) and 238.5 e- with the final core (noise bench, tt). The larger Cc at `x` raises the
  noise gain of the op amp, which we take to be the cause, but the split by device was not run.
- powerdown_current is 56.2 nA at ff_hot and bias_startup 0 us at ss_cold, as before.
- The long_mc fault, now Mc at L = 7.5 um against 3.75 um, gives 5.5% for undershoot_1na at
  tt. missing_mc gives 0.33% for undershoot at tt, 0.29% at ss_cold and 0.43% at ff_hot, and
  0.69% at 1 nA and tt, so it stays a listed miss (scratch copies of the undershoot bench with
  each patch).

### Linearity

`make linearity` runs the channel at 1 nA with 0.5, 1, 2, 4, 8 and 15 fC pulses and fits the
best straight line through the six peak heights. The integral nonlinearity is the largest
deviation in % of the 15 fC height. `LINEARITY_CORNERS` picks the corners (tt by default).

| corner | slope, mV/fC | worst charge | INL |
|---|---|---|---|
| tt | 30.27 | 8 fC | 0.17% |
| ss_cold | 26.89 | 8 fC | 0.16% |
| ff_hot | 34.26 | 8 fC | 0.17% |

The landed channel gave 1.24% at tt with the same run, its worst deviation also at 8 fC.

## Wake-up settling at the crossings

At ss_cold_rc_low the output reaches 5 mV of its final value 17.98 us (1 nA) and 18.57 us
(10 nA) after `pd` falls, so `ready` at 15.90 us comes 2.1 to 2.7 us early
(`signoff sim signoff/crossings/norsa_crossings.toml wake --corner ss_cold_rc_low`). wake_us
stays at 18.57 us. Hand reruns of that deck, with both channels and every bias node saved and
with zero-volt probes on the feedback, copy and R1 currents, give the cause.

- The sink gate `gsink` is 6 mV under its final value when `rst` falls, at both res/cap corners.
  It lags `nsink` by about 3 mV through the whole reset, so the filter is not fully bypassed.
- After `rst` falls, `gsink` relaxes through its 1.6 Mohm filter. `vin` follows the sink current
  and drifts down by about 0.1 mV/us at `ready` (1.1 mV above final at rc_low).
- The charge for the input capacitance (2 pF detector and M1's gate) flows through Mf and Cf,
  and the pole-zero copy multiplies it by N = 16 into `x`. At 16 us after `pd` the feedback
  current is 0.30 nA above the leakage, the copy current 4.56 nA above its final value, and
  `o` 5.8 mV high. The output error is N·R1·C_in·dvin/dt, about 57 us times the slope of `vin`.
- rc_low is slower because the tail is faster, not larger. `vin` decays with about 10.6 us at
  rc_low against 22.7 us at rc_high, from 1.1 mV against 1.6 mV, and the output sees the slope.
  `csa` (18 mV off at `ready` with 1 nA, 2 mV with 10 nA) and `vgf` (3 mV) do not matter,
  because Mf and Mc share both and the errors of the two channels are equal.

Attempts:

- A pfet of 2/0.15 um on `rswb` beside the nfet bypass of the sink gate, a transmission gate
  (scratch copy of the rc_low deck). `gsink` still lags `nsink` by 2.3 mV at the end of the
  reset, and the output settles at 16.15 us (1 nA) and 16.83 us (10 nA) at ss_cold_rc_low and
  13.63 and 15.32 us at ss_cold. It gains 1.8 us but still misses `ready` at 15.90 us, so it
  was not kept. The remaining lag of `gsink` during the reset is not yet explained.

These runs had the ready count at 6. With 250 fF units the output settled 0.03 us after `ready`
at ss_cold too, so the count is now 8 and `ready` rises 17.9 us after `pd` at every corner. At
ss_cold_rc_low the output still settled 1.46 us after it (`make crossings`).

- **A wider sink bypass, kept.** The bypass `xmsinkb` is an nfet whose source sits at `nsink`,
  about 0.82 V at ss_cold, so its gate at 1.62 V gives it only 0.8 V of V_GS with body effect.
  A hand rerun of the rc_low deck with `nsink`, `gsink` and `rsw` saved showed `gsink` 5 mV
  under `nsink` 2 us before `rst` fell, with the 1 um switch. At 8/0.15 um `gsink` follows
  `nsink` within 0.1 mV through the reset, and in the same rerun the 1 nA output came within
  5 mV of its value at 59 us 5.5 us sooner. With this change `signoff sim
  signoff/crossings/norsa_crossings.toml wake --corner ss_cold_rc_low` gives the output settled
  13.2 us (1 nA) and 13.8 us (10 nA) after `pd`, and ready_after_settle 4.06 us. What is left
  of the error is the slow drift of `nsink` itself, about 2 mV over 20 us after `rst` falls.
- **The wider bypass's channel charge.** The same change cut ready_after_settle at ff_hot_rc_high
  from 5.42 to 1.85 us and at ff_hot from 3.21 to 2.50 us. When `rst` falls, the 8 um switch
  leaves about half its channel charge on `gsink` (a few fC on 12 pF), and the 1.6 Mohm filter
  takes some 20 us to restore it. A dummy nfet of half the width with drain and source on
  `gsink` and its gate on `rswb` now takes that charge back. The wake bench at the crossings
  then gives 4.20 us at ss_cold_rc_low, 5.41 us at ff_hot_rc_high and 3.17 us at ff_hot_low
  (`signoff sim signoff/crossings/norsa_crossings.toml wake --corner
  ss_cold_rc_low,ff_hot_rc_high,ff_hot_low --samples 0`).

## Start-up

The startup bench runs two channels in one transient. In the first, `pd` falls 2 us into the run
with both rails steady, so the power-down clamps have held vp at VDDA and vn at VSSA, the
beta multiplier's zero-current state. In the second, both rails ramp in 1 us with `pd` low. Each
case is timed to the last time the drop across the bias resistor leaves 2% of its final value,
and both are printed as `bias_us`, so the later one is judged. A drop below 10 mV at the end of
the run means the reference never started, and the bench then prints the 20 us window, a lower
bound.

- At tt the reference settles 0.51 us after `pd` and 0.29 us after the ramp (`signoff sim
  signoff/norsa.toml startup --corner tt`, before the beta multiplier went to K = 16).
- With the start-up injector's drain left off vp (the fault open_startup) the drop stays under
  1 uV after `pd` and the bench prints 20 us at tt.

## Replica loops

The replica's three loops are opened at gate ports of their own (vrepg, vgfd, vtg), which the
top level joins to vrep, vgf and vt, and the stability bench probes each as it probes the
charge amplifier.

- **Level shift at 43 degrees.** The first probe at tt gave 43.3 degrees at 0.85 MHz, with the
  dominant pole at `ota` and the second at `vt`, 1.95 Mohm with its drain and resistor
  capacitance, near 1 MHz. 3 pF from `ota` to VDDA moved the crossing to 0.26 MHz and the margin
  to 73 degrees, and the ENC at tt fell from 229.9 to 224.5 e-, since the loop no longer passes
  its noise into `x` in the shaping band. With the larger pair and mirror of the baseline work
  the margin is 52 degrees at ff_hot (whole `signoff run signoff/norsa.toml`).
- **vrep loop.** Its phase leads from 0 degrees near DC to about +270 degrees by 40 kHz, while
  the gain falls, before the ordinary single-pole roll-off. The loop-gain script unwrapped that
  into a margin of 428 degrees. It now takes the phase at each crossing by whole turns into the
  range below zero, which reads 68 degrees at tt, and a pytest case with a squared all-pass in
  the loop checks it. The transients of every bench show vrep settling without ringing.

## Pole-zero matching over the mismatch run

The polezero bench runs one channel at 1 nA with a 15 fC pulse, and the own row
undershoot_1na_mismatch judges each of the 40 samples at ss_cold.

| Mf and Mc units | worst sample | run |
|---|---|---|
| 4/5 um, 100 fF (landed) | 0.75% | schematic |
| 3/3.75 um, 250 fF | 1.48% | whole `signoff run`, extracted core |
| 4/5 um, 250 fF | 1.06% | polezero bench, extracted core |
| 5/6.25 um, 250 fF | 1.46% | polezero bench with `--schematic` |
| 4/5 um, 250 fF, with the baseline changes | 0.58% | polezero bench at tt, ss_cold and ff_hot, extracted core |

- Larger units did not help, so the ratio error is not Mf's threshold alone. The baseline
  changes, which lower the offsets of the level shift and of the bias lines, halved the worst
  sample. The larger Cf also removes most of the positive tail that the amplifier's finite
  gain gave at 1 nA, which used to hide small ratio errors of either sign.
- The units went back to 4/5 um, the replica diode's unit, at a cost of about 0.1% of gain
  spread on the extraction.

The sink bypass's dummy device (see Wake-up settling at the crossings) shifted the mismatch
draws of every later device, and the whole `signoff run signoff/norsa.toml` then failed the row:
1.26% at sample 39 and 1.19% at sample 15, with 27 of the 40 samples undershooting. The two
40-sample sets together put the pole-zero ratio short of 16 in most samples, so the row had no
margin with the units matched exactly. A rerun of sample 39 by hand showed `x` 2.2 mV below
`vin`, as in other samples, so the spread is not in the offset at `x` alone. With the sixteen
Mc 5% wider in that deck the sample gave 0.19%, and with 10% none, so each percent of ratio is
about 0.2% of undershoot there.

| Mc against Mf | worst of 40 samples | undershoot at 10 nA | gain_spread | run |
|---|---|---|---|---|
| equal, 4/5 um | 1.26% | 0.106 to 0.163% | 3.1 to 3.6% | whole `signoff run` |
| 4.2/5 um, 5% wider | 0.019% | 0.0004% | 4.7 to 6.0% | polezero, undershoot and gain benches |
| 4.1/5 um, 2.5% wider (kept) | 0.28% | 0.020 to 0.035% | 3.9 to 4.8% | polezero, undershoot and gain benches |

- Each row of the table comes from `signoff sim signoff/norsa.toml polezero --corner ss_cold
  --samples 40` and `signoff sim signoff/norsa.toml undershoot gain --corner
  tt,ss_cold,ff_hot`, on the extracted core, with LVS and DRC passing on each version
  (`signoff run signoff/norsa_core.toml`).
- A wider Mc leaves a positive tail at 10 nA, where the reset pole is as fast as the shaping,
  and the tail adds to the peak. That is why the gain at 10 nA and with it gain_spread rise.
  The 2.5% step keeps four times the margin on the mismatch row and costs about 1% of spread.
- At 1 nA the positive tail 2 us after a 15 fC pulse grew from 0.24% to 1.44% of the charge at
  tt (model bench). It decays with the reset pole, which is slow at 1 nA, and no row limits it.

## Power-down with a low digital rail

In power-down the sequencer holds `rst` at VDDD. With VDDD at 1.78 V at ff_hot, the replica's
`rst` inverter (a 1/0.15 um pfet) saw 0.2 V of V_SG with its nfet on, and the channel drew
422 nA (`signoff sim signoff/norsa.toml powerdown --corner ff_hot --at vddd=1.78`). The pfet is
now 1/1 um and the nfet 1/0.5 um, as in the bias's `pd` inverter, for 39.6 nA. The other gates
on VDDA that `rst` drives are in NORs with `pd_a`, whose pfet stack is open in power-down.

## Crossings

`make crossings` runs every bench but the mismatch runs at the crossings of the specified
ranges (`signoff sim signoff/crossings/norsa_crossings.toml ... --corner CORNER`, extracted
core). The table holds the worst value of each row at each crossing.

| crossing | process | VDDA | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 V | 70 C | high |
| ff_hot_low | ff | 1.62 V | 70 C | low |
| ff_cold_high | ff | 1.98 V | 0 C | low |
| ss_cold_rc_low | ss | 1.62 V | 0 C | low |
| ff_hot_rc_high | ff | 1.98 V | 70 C | high |
| ss_cold_high | ss | 1.98 V | 0 C | high |
| ss_hot_high | ss | 1.98 V | 70 C | high |
| ff_cold_low | ff | 1.62 V | 0 C | low |
| tt_cold_low, tt_cold_high, tt_hot_low, tt_hot_high | tt | 1.62 and 1.98 V | 0 and 70 C | typical |

ss_cold_high and the crossings after it joined the configuration after the run of the table
below, and the table has no column for them; only the wake benches have run there (section
Wake-up after a long power-down and after power-up). `make crossings` runs the wake bench and
wake_sleep at all twelve crossings, and the other benches at the first six of the list.

| row (unit) | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| gain_2fc (mV/fC) | 26.4 | 32.7 | 32.9 | 32.0 | 26.9 |
| gain_15fc (mV/fC) | 26.6 | 32.8 | 33.0 | 32.3 | 27.0 |
| peaking (ns) | 625 | 413 | 401 | 392 | 646 |
| undershoot (% of peak) | 0.017 | 0.167 | 0.289 | 0.348 | 0.039 |
| undershoot_1na (% of peak) | 0 | 0.024 | 0.045 | 0.024 | 0.019 |
| enc (e- rms) | 229 | 225 | 202 | 209 | 225 |
| enc_10na (e- rms) | 400 | 345 | 319 | 318 | 406 |
| active_power (uW) | 124 | 159 | 175 | 135 | 158 |
| powerdown_current (nA) | 0.94 | 15.0 | 1.47 | 0.34 | 26.3 |
| powerdown_low_vddd (nA) | 0.90 | 14.1 | 1.74 | 0.34 | 39.1 |
| wake (us) | 17.9 | 17.9 | 17.9 | 17.9 | 17.9 |
| ready_after_settle (us) | 1.50 | 2.66 | 3.68 | 2.63 | 0.93 |
| wake_slow_clock (us) | 19.9 | 19.9 | 19.9 | 19.9 | 19.9 |
| baseline_leakage (mV) | 1.07 | 1.18 | 0.84 | 0.92 | 1.01 |
| overload_recovery (us) | 5.27 | 3.44 | 1.95 | 1.82 | 4.86 |
| csa_stability (deg) | 110 | 104 | 104 | 105 | 110 |
| shaper_stability (deg) | 89.9 | 81.1 | 83.5 | 84.2 | 90.0 |
| vrep_stability (deg) | 72.7 | 71.3 | 69.5 | 70.3 | 72.0 |
| vgf_stability (deg) | 86.3 | 58.9 | 60.4 | 74.4 | 81.4 |
| holder_stability (deg) | 79.1 | 79.6 | 74.9 | 79.4 | 72.6 |
| holder_fast_stability (deg) | 67.4 | 67.3 | 65.3 | 77.1 | 53.4 |
| bias_startup (us) | 0.56 | 0.44 | 0.37 | 0.69 | 0.50 |
| gain_spread, stretch (%) | 3.36 | 2.94 | 4.05 | 4.43 | 3.03 |

- The table is of `make crossings JOBS=3` with the holder as committed (95 min on three
  cores beside other runs). Every locked row that binds at every corner is met, and so are
  the wake variants (VDDD 0.2 V low either way, 0.9 MHz). active_power and peaking_tt are rows at
  tt alone, so the 175 uW at ff_cold_high and the peaking outside 475 to 525 ns are no misses;
  the run prints them as missed against their tt limits, and with the two open rows below
  `make crossings` exits with an error.
- enc_10na reaches 400 and 406 e- at the hot crossings with resistors high, above the 378.3 e-
  of ss_cold, and gain_spread, a stretch row, 4.43%; both stand in `signoff/pending`.
- The holder's fast loop keeps 53.4 deg at ff_hot_rc_high, the least of its figures, and
  ready_after_settle 0.93 us there.
- The ENC at 1 nA is 202 to 229 e- with the holder, against 229 to 253 e- before it; the
  largest peaking is still 646 ns against 675.

Before the holder, the same run gave these figures in the table's rows: gain_2fc 26.4 to 32.6
mV/fC, peaking 392 to 645 ns, undershoot up to 0.459%, enc 229 to 253 e-, active_power up to
178 uW, powerdown_current up to 25.9 nA, ready_after_settle down to -1.46 us at ss_cold_rc_low
(fixed then by a wider sink bypass with a dummy, see "Wake-up settling at the crossings"), and
the level-shift loop's shift_stability 52.2 to 74.1 deg. The first crossing run, before the
250 fF units and with the ready count at 6, missed ready_after_settle there by 2.3 us, which
found the problem that D3 of the review names.

## Wake-up sequencer

`rtl/norsa_seq.sv` has the ports (clk, pd, rst_core, rst, ready, blf) and the counts of the
wake bench. `blf` was added for the baseline holder, which runs its loop fast between the
release of the reset and `ready`, and `rst_core` for the core's switches, which open four clocks
before `rst` (section Wake-up over mismatch). Each is a flip-flop of its own, so none can glitch,
and `ready` kept its timing.

| register | width | reset by pd | function |
|---|---|---|---|
| meta | 1 | 0 | first flop of the release synchroniser |
| released | 1 | 0 | second flop, high from the second clock edge after pd falls |
| count | 4 | 0 | clock edges since the release, stops at 15 |
| rst_core | 1 | 1 | falls 3 edges after the release (CORE_CYCLES) |
| rst | 1 | 1 | falls 7 edges after the release (RST_CYCLES) |
| ready | 1 | 0 | rises 9 edges after `rst` falls (READY_CYCLES) |
| blf | 1 | 0 | rises on the edge on which `rst` falls, falls on the edge on which `ready` rises |

### Testbench and reset test

The testbenches are in `rtl/tb/`. `rtl/tb/sequencer_tb.sv` holds a reference model of its own,
which counts the clock edges seen with `pd` low since `pd` was last high. `rst` is expected low
from the 10th such edge, `ready` high from the 18th, and `blf` high from the 10th to the 17th.
The bench runs 200,000 clock cycles of 1 us with seed 1. Every pd pulse starts after an idle
stretch drawn from four classes (during the rst count, during the ready count, up to 300
cycles, 1000 to 2000 cycles), and lasts from 5 ns to 200 cycles. Outputs are compared with the
model 600 ns after every rising clock edge and 20 ns after every rise of `pd`, and a check
fails when any of the three outputs differs.

- A falling `pd` is kept at least 5 ns from a rising clock edge. Closer than that, the
  synchroniser may take either edge, and the model has no single answer.
- A rising `pd` is kept clear of the 600 ns check, so that every check sees settled outputs.
- The bench prints how often each stimulus class occurred, and a class that never occurred
  counts as a failure.

The last run (`signoff sim signoff/norsa.toml sequencer`, after `blf` was added) drew 506
rises during the rst count, 495 during the ready count, 869 rises and 351 falls within 50 ns of
a clock edge, 537 pulses between two clock edges and 77 idle stretches of 1000 cycles or more,
with 202,054 checks. With `rst_core` added, run S of the README drew 286 rises during the
rst_core count, 220 during the rst count, 497 during the ready count, 871 rises and 351 falls
near an edge, 539 short pulses and 77 long idles, with 201,631 checks and no failure.

`rtl/tb/sequencer_reset.sv` starts with `clk`, `pd` and every register unknown, raises `pd`
with the clock running, and from 20 ns later counts every sample and every change at which
`rst_core`, `rst`, `ready` or `blf` is x or z. It runs a long `pd`, a 10 ns pulse and a `pd`
across three clock edges, and the run is void unless `ready` rises after each.

`benches/sequencer.py` compiles both with Icarus and prints `failures` and `unknown_outputs`.
It exits non-zero when a compile or a run fails, or a summary line is missing, doubled or not
a count.

### Stock flow

`benches/flow.py` takes the sequencer through OpenROAD-flow-scripts on sky130hd
(`flow/config.mk`, `flow/norsa_seq.sdc`) into build/flow, in about 60 s on two cores. The flow
repairs at two corners, and `flow/sta.tcl` then reads the routed database and its extracted
parasitics with each corner's Liberty loaded.

| corner | Liberty | stands for |
|---|---|---|
| slow | ss, 1.40 V, -40 C | VDDD at its low end (1.42 V), cold |
| fast | ff, 1.95 V, -40 C | VDDD at its high end (1.98 V), cold |

- The clock is 1 MHz, as in the benches, with 1 ns of setup uncertainty and a derate of 0.95
  early and 1.05 late.
- Both inputs are driven by a buf_2 with 3 ns edges, as in the wake bench, and each output
  drives 5 fF.
- `pd` and the outputs are not timed. `pd` is asynchronous by design, its fall reaches the
  counter and the outputs only through the synchroniser, and the outputs feed no clocked logic.
- `violations` adds the router's DRC entries, the last antenna check and the final report's
  counts of slew, fanout, capacitance, setup and hold violations.
- The self-checking bench then runs on the routed netlist (`6_final.v`) with the kit's
  functional cell models and a unit delay, which reports `gate_failures`.

The last run (`signoff sim signoff/norsa.toml flow`, after `blf` was added) gave 0 violations,
991.37 ns of setup slack (slow) and 0.198 ns of hold slack (fast), with 0 failures on the gate
netlist, from 32 cells in the routed netlist. Before `blf` the same flow gave 991.31 and
0.209 ns from 28 cells.

### Failures and fixes

- The first flow run set a 3 ns input transition on `clk` and `pd`, which broke the library's
  1.5 ns slew limit at the two input buffers (two max slew violations). The inputs now have the
  benches' buf_2 as driving cell, whose output edge is well inside the limit.
- A 1 ns clock uncertainty on hold made the flow insert about twenty delay cells.
  Jitter does not move a hold check, so the uncertainty is on setup alone.
- Icarus 13 returns 1 from `$isunknown` on a concatenation of known values, as noted above, so
  the reset test checks a reduction XOR against x.
- The planted fault `single_sync` (`tests/faults/single_sync.patch`) feeds `released` from a
  constant, which leaves a one-flop synchroniser. `rst`, `blf` and `ready` then move one edge
  early, and the bench reports 1765 failures (checked on a copy with the patch applied).

## Datasheet curves

`make curves` runs five decks of `benches/curves.toml`, which sits outside `signoff/` so that CI
does not run it, and draws doc/figures/curves_*.png with benches/curves.py from the waveforms
that the decks write with wrdata into their run folders. The core is simulated from its
extraction, as in every bench. The pulse and rest benches run at tt, ss_cold and ff_hot
(`signoff sim benches/curves.toml pulse rest --corner tt,ss_cold,ff_hot --out
build/curves/corners`), and the ENC, wake-up and supply benches at tt (`signoff sim
benches/curves.toml enc wakeup supply --corner tt --out build/curves/typical`). The whole
target took 6 min 14 s and 8 min 26 s in two runs on two cores before the holder. It was run
again with the holder before its fast loop's zero (`make curves JOBS=3`, about 12 min), and
once more with the holder as committed (`make curves JOBS=2`, about 20 min beside other runs);
every figure and plot below comes from that last run, which differs from the one before only
in the ENC at 1 pF (178.3 e- before) and the PSRR at 1 kHz with the VSSA return (1.5 dB before).

| figure | deck | corners |
|---|---|---|
| curves_pulse.png, vout less its baseline for 2 and 15 fC at 1 nA | curves_pulse.sp | all three |
| curves_gain.png, peak gain from 0.5 to 15 fC at 1 nA | curves_pulse.sp | all three |
| curves_enc.png, ENC from .noise against detector capacitance, 1 to 4 pF | curves_enc.sp | tt |
| curves_baseline.png, vout at rest against leakage, 0 to 20 nA | curves_rest.sp | all three |
| curves_wake.png, vout at 1 and 10 nA and `ready` after `pd` falls | curves_wakeup.sp | tt |
| curves_supply.png, VDDA to vout, detector returned to VSSA and to VDDA | curves_supply.sp | tt |

The ENC deck steps the capacitance of a detector model with a return node
(benches/detector_return.spice) by alterparam, so the detector model of the other benches is
unchanged. The supply deck prints the transient rest level and the .op level of eight nodes of
each channel, and benches/curves.py refuses the AC run when any pair differs by more than 5 mV.
They agree within 1 uV.

### Figures

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| peak gain at 2 fC (mV/fC) | 29.35 | 26.00 | 33.29 |
| peak gain at 15 fC (mV/fC) | 29.52 | 26.24 | 33.35 |
| baseline at 0 nA (mV) | 721.1 | 649.0 | 793.4 |
| baseline at 10 nA (mV) | 722.2 | 650.2 | 794.4 |
| baseline at 20 nA (mV) | 723.1 | 651.1 | 795.2 |

| figure (tt, 1 nA) | value |
|---|---|
| ENC at 1, 2 and 4 pF (e- rms) | 178.4, 214.7, 296.0 |
| `ready` after `pd` falls (us) | 17.90 |
| PSRR at 1 kHz, 100 kHz, 1 MHz, detector returned to VSSA (dB) | 1.6, -28.8, -36.2 |
| PSRR at 1 kHz, 100 kHz, 1 MHz, detector returned to VDDA (dB) | 2.9, -1.2, -3.3 |

PSRR is the ratio of the VDDA ripple to the vout ripple, so a negative value is gain.

- The gains at 2 fC agree with the gain bench of run C within 0.02 mV/fC, and the ENC at 2 pF
  repeats the noise bench of run W2. `ready` at 17.90 us repeats the wake bench.
- With the holder the baseline moves 0.10 mV/nA at tt (0.11 at ss_cold, 0.09 at ff_hot) from 0
  to 20 nA, where it moved 23.2 mV/nA before. It sits at `vbl`, 0.4 of VDDA.
- The ENC grows by 39 e- per pF.
- Before the holder the baseline rose 23.2 mV/nA at tt, from 554.6 mV at 0 nA to 1018.9 mV at
  20 nA, and the ENC at 1, 2 and 4 pF was 200.1, 239.8 and 326.6 e-.

### Supply rejection

With the detector returned to VSSA, as in every bench, a ripple on VDDA reaches vout with a gain
of up to 38.6 dB near 500 kHz, in the shaper's band. M1's source is on VDDA while the detector
holds `vin` to VSSA, so the ripple acts on the input like a charge of C_det times the ripple,
and the channel amplifies it as a signal. With the detector returned to VDDA the peak is 5.6 dB.
Below a few hundred Hz both returns give -7.9 dB, because the holder keeps `vout` at `vbl`, which
is 0.4 of VDDA; before the holder the low-frequency gain was -12.3 dB and the peak with the VDDA
return 4.2 dB.

A scratch transient before the holder with a 1 mV, 100 kHz sine on VDDA (not kept) gave 28.70
dB and -6.22 dB of gain for the two returns, the AC values of that time to 0.01 dB. A 1 mV ripple
near 500 kHz thus gives about 85 mV at vout, the height of about 3 fC, so VDDA must be filtered,
or the detector returned to VDDA, for the ENC to hold.

### Failures and fixes

- **The wake-up curve without `blf`.** The sequencer gained `blf`, but the wake-up curve's deck
  still took two outputs from it, and d_cosim refused the count (`make curves`). Its deck now
  drives `blf` through a buffer, as the wake bench does.
- The first wake-up deck was named `wake` in `benches/curves.toml`. The locked row of that name
  then looked for `wake_us` in it and reported the row as not measured. The bench is now
  `wakeup`.
- The first decks waited 30 us before the first pulse, as the gain and noise benches do, and
  the tt benches alone took 3 min 41 s on two cores. The rest levels do not move from the start of the transient
  (the largest drift between the last two 2 us spans is under 1 uV), so the pulses now start
  at 10 us and the rest runs end at 20 us. benches/curves.py still refuses a run whose rest
  level drifts by more than 1 mV.

## Model

The Python model (`model/`) builds the channel's pulse from block runs at the same corner,
which the command bench `model` (`benches/model_fit.py`) simulates with the core extracted, like
every other bench.

- The core run holds `x` at `vrep` with a voltage source and records the current that the core
  draws out of `x`. It gives the charge transfer A(Q, IL) into `x`, the shape of that current
  (the amplifier's rise and the residual pole-zero tail) and the DC current against leakage. The
  shaper, buffer and level shift stay in the run on a node of their own with 4 pF in place of
  the sixteen Cc units, so the bias lines and `vrep` carry their real loads. The holder runs
  on that node and keeps the shaper's output at `vbl`, as in the channel.
- The shaper run is the channel at rest with a charge drawn out of `x` through a 100 ns source,
  near the core's own rise. A sharper edge lets the op amp's slewing add to the large-swing
  error. The run fits H(s) = K τ1 / ((1 + s τ1)(1 + s τa)(1 + s τ2)(1 + s τ3)) to the 32 fC
  pulse and keeps the ratio of each measured peak to the linear prediction, from 8 to 240 fC.
  DC steps out of `x` give the output's DC transfer. A running holder would cancel them, so in
  this run it is held at its preset with its output on a copy of `x`, and an ideal source feeds
  `x` the holder's current at rest, read from an operating point of the channel. The output
  then rests within 0.1 mV of the channel's.
- The model's pulse is the core's current for Q and IL, interpolated between the simulated
  charges and leakages, through H and scaled by the shaper's ratio at the charge that reaches
  `x`. The nonlinearity therefore comes from both block runs, never from a fitted line.
- Four .noise runs of the held core (2 and 4 pF at 1 nA, 2 pF at 3 and 10 nA) give the input
  capacitance from the growth of the series part, the series densities and the parallel density
  against leakage. The parallel density is averaged with the shaping weight, because it is not
  flat below 100 kHz (bias filters and replica loops). A .noise run of the whole channel at
  2 pF and 1 nA, less the core's, gives the shaper's and buffer's share as one parallel and one
  series term at the input.

The bench also simulates the channel on transistors with ten 15 fC pulses at 100 kHz and 1 nA
and prints the model's gain against the first of them. The fitted parameters go to
`model_parameters.json` in the run folder.

### Baseline holder

The holder enters the model as the circuit's three stages, and its state is `g`, the holder
current I into `x` and the transconductor's rate.

- The limiter is a weak-inversion nfet from `vout` into `g`. Its forward current saturates and
  its reverse current grows exponentially as `vout` falls below `g`, so
  dg/dt = r_up (exp(-(g - g_ref)/V_s) - exp(-(vout - g_ref)/V_s)). Under a pulse `g` rises at
  r_up, after a small drop it settles with V_s/r_up (about 7 us), and a large drop it follows
  within a microsecond or two.
- The transconductor drives dI/dt towards F(v) = R± tanh(k v / R±) through two lags, one for
  each mirror node, with v = g - vbl - u0 - (I - I0)/G. u0 is the held offset at the channel's
  holder current I0, and G the integrator's finite DC gain.
- The output moves by R_dc (I - I0) the other way, with R_dc from the first DC step of the
  shaper run.

The baseline against leakage is therefore vbl + u0 + ΔI_x/G, where ΔI_x is the rise of the core's
current out of `x`. Over a pulse train the model integrates the three stages from rest in 10 ns
steps, with the model's pulses added to `vout`. The holder also holds the shaper's operating
point, so the large-signal ratio no longer depends on leakage.

The figures come from a holder block run, which contains the holder with its own bias block and
`vbl` source. `x` is held at the channel's rest level by a source whose current is read, and
`vout` is driven from `vbl` through 10 kohm onto 2 pF. An operating point of the channel gives
I0 and the level of `x`. A DC sweep of `vout` over ±0.5 mV about the channel's rest gives u0
and G. A 205 us transient from there steps `vout` by +3, -3, +200 and -100 mV. The ramp of `g`
under the large step up gives r_up and V_s, the two small steps give k and the lags, and the
whole record gives R+ and R-.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| holder current at rest, I0 (nA) | 345.5 | 301.7 | 402.0 |
| held offset u0, vout less vbl (mV) | 1.11 | 1.22 | 1.21 |
| DC gain G (nA/mV) | 139.7 | 126.3 | 152.0 |
| limiter rise r_up (mV/us) | 1.28 | 0.90 | 1.85 |
| limiter slope V_s (mV) | 31.9 | 29.3 | 36.0 |
| transconductor k (nA/ms per mV) | 5.70 | 5.36 | 6.02 |
| lags (us) | 5.0, 2.5 | 4.9, 2.0 | 5.1, 2.5 |
| limits R+, R- (nA/us) | 0.46, 0.56 | 0.42, 0.52 | 0.54, 0.62 |
| R_dc (mV/nA) | 1.36 | 1.46 | 1.25 |
| model baseline at 10 nA less at 1 nA (mV) | 1.07 | 1.18 | 0.99 |

The gain bench gives 0.95, 1.04 and 0.87 mV for the last line (run C of section Baseline holder),
against 1.07, 1.18 and 0.99 mV from the model.

The rate rows hold at every corner. rate_baseline is the baseline ahead of the last pulse of a
3 ms train of 15 fC at 100 kHz, from the model, less the baseline at rest. rate_gain is the
tenth of ten such pulses on transistors against the first, each height taken above the rest
before the train. rate_model is the model's baseline ahead of the tenth pulse less the
transistors'. Each baseline is the mean over the microsecond that ends 50 ns ahead of its pulse.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| rate_baseline (mV) | ±8 | -6.74 | -7.42 | -6.07 |
| rate_gain (%) | ±1 | -0.50 | -0.54 | -0.46 |
| rate_model (mV) | ±1 | -0.40 | -0.40 | -0.38 |
| baseline ahead of the tenth pulse less rest, transistors (mV) | | -2.32 | -2.31 | -2.20 |

Both tables come from `signoff sim signoff/norsa.toml model --corner ss_cold,tt,ff_hot -j 3`
on the holder with two transconductors (section Baseline holder), the same bench that `make
records` runs. The rows model_gain and model_inl gave 0.46, 0.17 and 0.76% and 0.305, 0.244 and
0.328% in the same run. rate_baseline has 0.6 mV of margin at ss_cold. It moved little when the
limiter's rise fell from 2.3 to 0.9 mV/us there with 5 pF on `g`, so the limiter's rise is not
what sets it.

### Results

`signoff sim signoff/norsa.toml model --corner tt,ss_cold,ff_hot -j 3 --out build/model`, as
run by `make records`. One corner takes 116 to 127 s, three corners on three cores 2 min 12 s.
The table comes from the run after Mc was drawn 2.5% over Mf (see Pole-zero matching over the
mismatch run), before the holder took the place of the level-shift loop. The holder's run is
under Baseline holder.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model gain at 15 fC, 1 nA (mV/fC) | 29.44 | 26.32 | 33.08 |
| transistor gain at 15 fC, 1 nA (mV/fC) | 29.40 | 26.26 | 33.08 |
| gain_error_pct (row model_gain, at most 3%) | 0.14 | 0.22 | 0.03 |
| inl_pct, six charges (stretch row model_inl, 0.5%) | 0.173 | 0.176 | 0.153 |
| model gain at 2 fC, 1 nA (mV/fC) | 29.19 | 26.06 | 32.87 |
| model gain at 15 fC, 10 nA (mV/fC) | 30.68 | 27.45 | 34.34 |
| amplifier rise at 2 fC, 1 nA (ns) | 129.0 | 150.9 | 108.3 |
| tail after 2 us, 15 fC at 1 nA (% of charge) | 1.44 | 1.53 | 1.38 |
| tail after 2 us, 15 fC at 10 nA (% of charge) | -0.05 | -0.11 | 0.01 |
| output baseline at 1 and 10 nA (V) | 0.578, 0.778 | 0.655, 0.874 | 0.483, 0.663 |
| input capacitance (pF) | 1.45 | 1.43 | 1.48 |
| series white density (nV/√Hz) | 5.18 | 5.61 | 4.87 |
| parallel density at 1 nA (fA/√Hz) | 34.2 | 33.6 | 35.4 |
| shaper and buffer, parallel term at the input (fA/√Hz) | 21.7 | 19.3 | 24.8 |
| ENC at 2 pF, 1 nA (e- rms) | 237 | 241 | 240 |

- Before the change to Mc the gain bench gave 29.21, 26.05 and 32.94 mV/fC at 2 fC and 30.25 mV/fC
  at 15 fC and 10 nA (tt), so the model is within 0.2% at 2 fC and 0.4% at 10 nA as well. At tt its baselines at 1
  and 10 nA are those of the gain bench within 1 mV.
- The transistor linearity bench on the present core (`signoff sim benches/linearity.toml
  linearity --corner tt`, then benches/inl.py) gives 0.138% at tt with its worst deviation at
  8 fC, the same charge as the model's 0.167%. The model's heights are within 0.12% of the
  transistors' at each of the six charges (-0.11% at 0.5 fC to +0.12% at 15 fC).
- The model's ENC is 238 to 241 e- against 240 to 245 e- from the noise bench. At tt the series
  white part gives 152 e-, the series 1/f part 107 e-, the core's parallel part 109 e- and the
  shaper and buffer 70 and 72 e-.
- The series part below 100 kHz falls faster than 1/f, which points at bias-line noise more
  than at the flicker of M1. The split between the white and 1/f terms moves with the frequency
  grid (at 20 points a decade the 1/f term fitted to zero), while the ENC stays within 1% of the
  integral of the simulated spectrum.
- The tail changes sign between 1 and 10 nA, a positive tail at 1 nA and a small undershoot at
  10 nA, as the undershoot bench shows.

### Records

Each record reads the parameter files of the holder's run (see Baseline holder). `make records`
runs that bench and the four scripts in `records/`, and writes the figures into doc/.

The linearity sweep takes 30 charges from 0.5 to 15 fC at 1 nA (doc/model_linearity.png).

| corner | slope (mV/fC) | worst charge | INL (% of 15 fC) |
|---|---|---|---|
| tt | 29.61 | 0.5 fC | 0.145 |
| ss_cold | 26.34 | 0.5 fC | 0.187 |
| ff_hot | 33.42 | 14.5 fC | 0.101 |

Gain at 2 fC and ENC at 1 nA against the detector capacitance (doc/model_detector.png). The
amplifier's rise is scaled by (C_det + C_in)/(2 pF + C_in), since the block runs hold the
detector model's 2 pF. A scratch copy of the channel deck at tt with 2 pF more at `vin` (not
kept), before the change to Mc, gave 26.37 mV/fC at 4 pF, against 26.52 from the model then.

| C_det | tt gain, ENC | ss_cold gain, ENC | ff_hot gain, ENC |
|---|---|---|---|
| 1 pF | 30.98, 192 e- | 27.35, 198 e- | 35.29, 191 e- |
| 2 pF | 29.37, 231 e- | 26.05, 235 e- | 33.29, 233 e- |
| 3 pF | 27.81, 273 e- | 24.75, 276 e- | 31.40, 277 e- |
| 4 pF | 26.36, 316 e- | 23.53, 318 e- | 29.67, 322 e- |

- At 4 pF and ss_cold the gain falls to 23.53 mV/fC, below the 24 mV/fC that the specification
  sets for the 2 pF detector. The ENC passes 250 e- near 2.45 pF at tt, and 350 e- near 4.8 pF by
  extrapolation. A 4 pF detector is not specified, so no row is missed.

The spectrum holds 100,000 events at 5,000 per second and tt, 1 nA and 2 pF, with seed 1
(doc/model_spectrum.png). 30% are the 59.54 keV line of Am-241 and the rest a flat continuum
from 5 to 55 keV, at 3.62 eV a pair. Each event is the model's pulse with its tail, summed with
every pulse within 6 us before and 1.5 us after, and its peak carries the model's noise.

| figure | value |
|---|---|
| events with another within the pulse | 3.79% |
| line centroid | 59.54 keV |
| line FWHM from the events | 1.98 keV |
| line FWHM from 2.355 ENC | 1.97 keV |
| events more than 3 sigma above the line | 0.54% |

The long train is 15 fC at 100 kHz for 3 ms at tt and 1 nA (doc/model_train.png), with the
baseline ahead of each pulse. It settles within 0.5 ms, with the loop's time constant of about
0.12 ms.

| pulse | time | baseline less rest |
|---|---|---|
| 2 | 11.5 us | -0.03 mV |
| 10 | 91.5 us | -2.91 mV |
| 20 | 191.5 us | -5.28 mV |
| 50 | 491.5 us | -6.36 mV |
| 300 | 2,991.5 us | -6.40 mV |

### Failures and fixes

- **A model bench of 187 s at tt.** With the gain bench's 2 ns largest step, the core and
  shaper runs took 75 s and 60 s. A 5 ns largest step in the two block runs moved the charge
  transfer and the predicted heights by less than 0.01%. The transistor run keeps 2 ns.
- **ENC of 216 e- against 240 e-.** The first noise runs held the core alone, so the shaper's
  and buffer's noise was missing. A .noise run of a whole channel in the noise deck added it,
  but took the noise deck from 32 to 66 s, because every noise sweep covers every instance. The
  channel's .noise now runs in the transistor deck, which needs no further instance.
- **No data saved for the noise analysis.** A `save v(vout)` ahead of the channel's .noise left
  it nothing to record, and the bench stopped on ngspice's error. The save now follows it.
- **Large-swing ratio of the shaper rising 1.6%.** The first shaper run drew the charge through
  a 50 ns source, sharper than the core's current, whose mean delay is 117 ns, and its ratio
  rose by 1.6% from 8 to 240 fC at tt. The 100 ns source gives 1.3%.
- **Baseline steps summed to 208 nA.** The DC steps of the first shaper run were written as
  levels and added as steps. They are now the increments to 16, 48 and 144 nA.
- **Negative 1/f density.** A three-term fit of white parallel, white series and 1/f series to
  the input spectrum at 2 pF gave a negative 1/f term, because the spectrum at 1 nA rises from
  1.3 to 2.7e-27 A²/Hz between 1 and 10 kHz and falls again by 100 kHz. The second capacitance
  now separates series and parallel at each frequency, and a negative 1/f fit falls back to the
  white term alone.
- **Pulse windows overlapping.** The 2 fC pulse at 10 nA first came 6 us before the 15 fC pulse,
  so its window ended on the next edge. It now comes 6.5 us ahead.
- **The bench imported itself.** The script was first named `benches/model.py`, the name of the
  package `model/`, and needed the project root ahead of its own folder on the path. It is now
  `benches/model_fit.py`.
- **A holder rate 10% high.** A single lag fitted to the small steps of the holder run gave k
  10% above the settled rate and 1.8% rms, because the mirror nodes add a delay of a few
  microseconds ahead of the main lag. Two lags (16 and 5 us at tt) leave 0.1% rms, and k is
  within 1% of the rate that a 200 us step settles to (a scratch copy of the holder deck, not
  kept).
- The 0.5 fC pulse of the core run follows the 15 fC pulse by 10 us, and its charge transfer
  reads 1.5% high (1.015 against 0.996 to 0.998 for the others), because the last of the 15 fC
  tail is still settling. A line through the 1.5 us before each pulse removes most of it, and
  the rest stays in the model's INL.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each
names the row that must fail.

| fault | slip | configuration | caught by |
|---|---|---|---|
| long_mc | the sixteen Mc drawn at L = 10 um while Mf stays at 5 um | norsa | undershoot_1na |
| missing_mc | one Mc left off the `x` track | norsa | not caught, a listed miss (LVS of norsa_core refuses the layout) |
| open_startup | the start-up injector's drain on a net of its own | norsa | bias_startup |
| half_c1 | the shaper's C1 drawn with one side at half its length | norsa | gain_2fc |
| single_sync | a release synchroniser of one flip-flop | norsa | sequencer_bench |
| open_cc | one Cc's top plate left off the `x` line | norsa_core | lvs |
| small_cint | the holder's three integrating capacitors each drawn at a tenth of their width | norsa | holder_stability |

- half_c1 is the fault that moves a figure of the model. Its patch reaches the model's block
  runs as well as the transistor runs, so the model follows it and model_gain cannot see it.
  At tt the model bench on a patched copy gave 41.11 mV/fC from the model against 41.01 mV/fC
  from the transistors (0.23%), and the gain bench gave 40.55 mV/fC at 2 fC, against a limit
  of 36 (`signoff sim signoff/norsa.toml model gain --corner tt` on a copy with the patch
  applied). In the whole `signoff run signoff/norsa.toml` the fault gave 36.09 to 45.80 mV/fC
  at 2 fC, outside the limit at all three corners, though by only 0.3% at ss_cold.
- In the same run single_sync gave 1765 failures in the sequencer's bench, open_startup left the
  bias unsettled after 20 us, and long_mc gave 5.28 to 5.75% for undershoot_1na.
- small_cint leaves 6 pF on the integrator rather than 60. With the patch applied to the holder
  as committed, `signoff sim signoff/norsa.toml stability --corner tt` gave 22.9 degrees for the
  working loop and -68.8 for the fast loop, against 76.0 and 66.2 degrees without it (run W2).
- missing_mc leaves fifteen Mc of 4.1 um against sixteen of 4 um, a ratio 3.9% short, and at
  10 nA the tail merges into the pulse, so the locked undershoot row does not see it.

## Open

- The ENC at 10 nA misses 350 e- at tt and ss_cold (see Noise at 10 nA).
- rate_baseline keeps 0.6 mV of margin at ss_cold, and its cause is not yet found (Model,
  section Baseline holder).
- The wake-up misses 20 us at the crossings ss_cold_high, ss_hot_low, ss_hot_high, ff_cold_low,
  ff_hot_rc_high and ss_cold_rc_low, and at 0.9 MHz at ff_hot (section Wake-up after a long
  power-down and after power-up, run H). The lines of their own and the fading boost that met
  them failed the wake over the mismatch samples and were reverted.
- `make crossings` has not been run whole since ss_cold_high joined it: the wake bench and
  wake_sleep ran at the twelve crossings, wake_ramp at ss_cold_high and ss_hot_low alone (with
  attempt 15's lines), and the crossings table has no column for the crossings added since.
- `make curves` and `make records` were not rerun on the holder of section Wake-up over mismatch,
  on the preset of its stored gates or on the charge of its mirrors, so the datasheet's curves
  and the model's records are of the holder before them, and so is the crossings table.
- The `.ci/run` of commit 82de762 (run T6 of the README) took 31.3 min on 8 cores, over the aim
  of 30, with the netlists and benches that took 16.7 min in run T4 on the machine of that
  change: its spec check took 1.8 times as long (1580 s against 873 s) and its faults 2.7 times
  (223 s against 84 s). The wake samples are the largest share (section Simulation cost).
- The items of `signoff/pending` are open.
