Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by working
concrete cases through it at the worst corner. Every case below was shown with numbers. The
table keeps the failing case, how bad it was, what the design does about it, and the bench or
run that covers it now. Items marked pending stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The pfet_01v8 input device needs about 1.0 V of V_SG, so ``vin`` rests near 0.6 V at
       ss_cold. A pfet feedback device would then need its gate below ground and carries almost
       nothing at tt.
     - blocks every row at tt and ss_cold
     - Mf and Mc are nfet_01v8_lvt with their sources at ``csa``. ``vgf`` comes from a diode of
       twelve Mf units whose source sits at ``vrep``, buffered by a native follower, and goes
       to VDDA in power-down.
     - gain and undershoot benches print ``vgf_v``, the wake bench prints it at ready; it stays
       inside the rails at every corner in ``signoff run``
   * - R2
     - A triode feedback device with a fixed gate voltage sized for 10 nA makes four to five
       times the detector's shot noise at 1 nA, and a long stack of it is a distributed RC in
       the shaping band.
     - costs the ENC margin and the stretch row
     - Mf runs in weak inversion with its V_GS following its V_DS through the replica, so it
       carries 10 nA near 0.1 V. Its length is 5 um.
     - noise bench at every corner; Mf's share from .noise is in the design notes
   * - R3
     - With Cf = 40 fF a 15 fC step on ``csa`` does not fit above the cascode floor at ss_cold,
       and the gain at 15 fC drops by a fifth.
     - blocks gain_15fc and undershoot at ss_cold
     - Cf = 100 fF and Cc = 16 units of it.
     - gain and undershoot benches print ``csa`` at the 15 fC peak
   * - R4
     - An nfet input pair in the shaper op amp has no tail headroom with ``x`` near 0.6 V.
     - blocks every shaper row at ss_cold
     - pfet_01v8_lvt input pair. It is 198 um² a device rather than 330 um², because the larger
       pair cost phase margin at ff_hot.
     - stability bench and gain bench at ss_cold
   * - R5
     - A pfet_01v8 follower clips ``vout`` against the supply at ss_cold.
     - blocks gain_15fc or undershoot at ss_cold
     - pfet_01v8_lvt follower of 100/0.5 um in its own n-well, with the op amp output resting
       at a quarter of ``vrep``.
     - undershoot bench prints the ``vout`` peak at 10 nA
   * - R6
     - The pole plan left out the amplifier's rise and the op amp's loop, so the peaking time
       came out long at tt and far too long at ss_cold.
     - blocks peaking_tt and peaking
     - The shaper's time constants are set with the whole channel in the loop. The amplifier
       rise turned out near 110 ns, so tau1 and the ladder are 0.75 of the plan.
     - gain bench, ``peak_ns`` at every corner
   * - R7
     - The gain formula left out the follower and the amplifier's charge transfer, so the design
       point gave too little gain at ss_cold.
     - blocks gain_2fc and gain_15fc at ss_cold
     - C1 is set with the whole channel at tt, for about 29 mV/fC there.
     - gain bench at ss_cold
   * - R8
     - A small copy of M1 for ``vrep`` gives several mV of offset between ``vin`` and ``vrep``,
       and the output sees it about three times over.
     - blocks baseline_sigma
     - The replica is two fingers in ten of every branch device of the core (M1 copy of
       40 um²), biased from the core's own gate levels.
     - baseline bench, 40 samples at ss_cold
   * - R9
     - An 8 uA op amp cannot hold ``x`` during the charge edge at 60 degrees of margin.
     - costs gain margin
     - 11 uA in the shaper, loop crossover near 9 MHz.
     - stability bench; gain bench prints the ``x`` excursion
   * - R10
     - ``rst`` taken from VDDD straight to the nfet switches leaves them weak at fast-hot, and
       the wake-up slows with VDDD 0.2 V low.
     - blocks wake inside the VDDD window
     - The switches are driven rail to rail by a NOR and an inverter on VDDA.
     - wake bench, and the own rows wake_low_vddd_slow and wake_low_vddd_fast (D7)
   * - R11
     - The start-up was left out of the power-down list and would inject into the clamped bias
       lines.
     - blocks powerdown_current
     - ``pd`` opens the start-up injector, and nothing of the start-up conducts in power-down.
     - powerdown bench at ff_hot
   * - R12
     - With ``vin``, ``csa`` and ``x`` at VDDA and ``o`` at VSSA, R1 carries about a microampere
       in power-down.
     - blocks powerdown_current
     - Both ends of every megaohm resistor go to VSSA in power-down.
     - powerdown bench at ff_hot
   * - R13
     - With the rails ramping while ``pd`` is low, the sequencer is never reset.
     - wrong in the field, no row
     - The datasheet states that ``pd`` stays high until both rails are in range.
     - the sequencer's reset test, pending
   * - R14
     - Coupling from ``csa`` to ``vin`` outside Cf gives a positive tail, not an undershoot.
       Only coupling from ``csa`` to ``x`` outside Cc adds to the zero.
     - wrong layout budget
     - The layout budget is 16 fF from ``csa`` to ``x`` outside Cc.
     - coupling bench of signoff/norsa_core.toml, own row csa_x_coupling at most 16 fF on the
       extraction
   * - S1
     - At wake-up ``vgf`` starts at VDDA and the replica diode has only nA to charge its node,
       so ``vgf`` could settle from below. With Mf then off, ``csa`` runs down at 10 nA, while a
       wake bench at 1 nA alone hides it.
     - blocks wake at 10 nA
     - During reset the replica diode gets about forty times its current, so ``vgf`` settles
       from above and comes down once reset ends. The wake bench runs a 1 nA and a 10 nA channel
       and counts the last time ``vout`` leaves its 5 mV band, so a drift after ready counts.
     - wake bench at every corner, with ``csa`` after reset printed at 10 nA

Review of the first cut
-----------------------

The landed channel was reviewed again, from its netlists, benches and waveforms. Each case
below has its fix or its run. Figures name the bench and corner that made them; those from the
whole ``signoff run signoff/norsa.toml`` are on the drawn core's extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The start-up was timed from the end of a 10 us supply ramp, inside which the reference
       had already settled, so ``bias_us`` read 0 at every corner and no bench showed that the
       start-up circuit is needed.
     - no row could fail
     - The startup bench times the reference from ``pd`` falling with both rails steady (the
       power-down clamps hold the zero-current state) and from the end of a 1 us ramp with
       ``pd`` low, and the later of the two is judged. A reference that never starts reports
       the 20 us window as a lower bound.
     - startup bench at every corner; the fault open_startup (injector unconnected) fails
       bias_startup
   * - D2
     - The peak gain rose with the charge and with the leakage, 10.6% over 2 and 15 fC at 1 and
       10 nA at tt. The gate capacitance of the seventeen Mf and Mc units at ``csa`` slowed the
       amplifier's rise only while Mf's conductance was small.
     - costs energy resolution; stretch row still unmet
     - The Cf and Cc units are 250 fF, so the same gate load weighs less beside (N+1) Cf. The spread is about 3.5% on the extraction, and the rest sits in the follower's gain.
     - gain bench with a 10 nA channel, stretch row gain_spread; ``make linearity``
   * - D3
     - The wake bench took the later of ``ready`` and the output's settling, so a ``ready``
       raised before the baseline settled would pass.
     - wrong in the field
     - The wake bench prints the time from settling to ``ready`` at both leakages. With the 250 fF units the output settled 0.03 us after ``ready`` at ss_cold, so the ready count is 8 clocks instead of 6, and ``ready`` comes 17.9 us after ``pd``.
     - own row ready_after_settle at every corner
   * - D4
     - baseline_sigma was 9.1 mV against 10 mV, with a 40-sample sigma uncertain by about 11%.
     - thin margin
     - A breakdown by device group found the level-shift amplifier's mirror and the beta multiplier's unit current as the largest shares. The mirror is degenerated as much as the pair and the beta multiplier has K = 16, for 4.0 mV at ss_cold with no more current.
     - baseline bench, 40 samples at ss_cold; the breakdown is in the design notes
   * - D5
     - The replica's three loops (vrep, the vgf diode and the level shift) were shown only by
       transients. A probe found the level-shift loop at 43 degrees at tt, its second pole at
       ``vt`` near 1 MHz beside a 0.85 MHz crossing.
     - ringing at wake-up and after pulses
     - Each loop has a probe at a gate port of the replica. The level-shift amplifier has 3 pF
       at ``ota``, which brings the crossing down to about 0.26 MHz and lowers the ENC.
     - stability bench, own rows vrep_stability and vgf_stability, at least 45 degrees at every
       corner. The level-shift loop left with the baseline holder, and with it shift_stability,
       whose figure is no longer printed. holder_stability and holder_fast_stability take its
       place (E2).
   * - D6
     - One Mf against sixteen Mc in weak inversion has a current ratio error of a few percent a
       sample, which no nominal run shows.
     - undershoot in part of the production
     - Mf and Mc stay 4/5 um units, the replica diode's unit. Units of 3/3.75 um gave a worst sample of 1.48% before the baseline work and 4/5 um gave 1.06%. With each Mc 2.5% wider than Mf the worst sample is 0.28% (polezero bench, 40 samples at ss_cold, the last whole ``signoff run signoff/norsa.toml`` of the channel with the level-shift loop).
     - polezero bench, own row undershoot_1na_mismatch, 40 samples at ss_cold
   * - D7
     - The wake-up had not been run with VDDD 0.2 V below VDDA.
     - untested case
     - No change was needed.
     - own rows wake_low_vddd_slow (ss_cold, VDDD 1.42 V) and wake_low_vddd_fast (ff_hot,
       VDDD 1.78 V)
   * - D8
     - In power-down ``rst`` sits at VDDD. With VDDD 1.78 V at ff_hot the replica's ``rst``
       inverter saw 0.2 V of V_SG with its nfet on, and the channel drew 422 nA.
     - blocks powerdown_current in the datasheet's VDDD window
     - The inverter's pfet is 1/1 um and its nfet 1/0.5 um, as the bias's ``pd`` inverter.
       The other gates that ``rst`` drives sit in NORs whose pfet stack ``pd_a`` opens.
     - own row powerdown_low_vddd at ff_hot with VDDD 1.78 V

Review of the plan for the extensions
-------------------------------------

The extension plan was reviewed before the holder was built, and the finished channel again
afterwards. Figures name the run that made them. Items marked pending stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - A fit of ENC² = A + B·I_L puts the leakage part at 300 e- at tt and 325 e- at ss_cold at
       10 nA, above the 255 e- of the detector and Mf at 2qI, so the holder alone does not bring
       the ENC at 10 nA under 350 e-.
     - the 10 nA noise row fails at tt and ss_cold
     - The excess is Mf's noise in the kit model, 1.69 times 2qI at 10 nA. The level-shift loop
       left, and the vcn line got a filter with a reset bypass (95 to 8 e- at 10 nA). The budget
       and three attempts are in the design notes, section Noise at 10 nA.
     - own row enc_10na at every corner, pending with its best figures
   * - E2
     - A holder that runs while ``rst`` is high winds up, and one sized for 500 ns has little
       margin when R1 grows.
     - the locked wake-up
     - The holder is held at a preset while ``rst`` is high and is off in power-down. A
       separate fast transconductor drives its integrator while ``blf`` is high, from the fall of
       ``rst`` to ``ready``, with the limiter bypassed; the working transconductor runs at one
       constant tail, held balanced and steered away until ``ready``. A 13 kohm resistor in
       series with the integrator puts a zero near 200 kHz in the fast loop, so that it settles
       before ``ready`` at ss_cold. Its working tail is a separate device that a later
       peaking-time bit can scale.
     - own rows holder_stability and holder_fast_stability at every corner; the wake bench, met
       at every corner; own row wake_mismatch over the 40 samples at ss_cold, 39 of which wake
       settled (pending, H2 to H5 below)
   * - E4
     - A linear holder slow enough for the undershoot target sits 35 mV under rest at 100 kHz,
       and ten pulses cannot show it.
     - the rate row is blind
     - The limiter lets ``g`` rise by only a few mV under a pulse, so the holder does not follow
       the pulses. The equilibrium comes from the model with the holder's rates from a block run.
     - own rows rate_baseline, rate_gain and rate_model of the model bench
   * - P4
     - The wake bench took the final value from its last 5 us, which a millisecond loop reads as
       settled with a residue left.
     - a late residue reads as settled
     - The wake run starts enabled with ``rst`` and ``blf`` low, so its operating point, with
       the holder in its working mode, is the rest level of the same channels, and ``pd`` then
       holds them down for 5.1 us before the wake-up. The two reference channels of the first
       version are gone.
     - own row wake_rest_held (the rest level less ``vbl``); wake, ready_after_settle and
       wake_mismatch against that level
   * - P5
     - With the venv first on the path, the layout builds run a Python without klayout.db.
     - every layout fault build crashes
     - The Makefile and .ci/run resolve the layout interpreter to an absolute path that imports
       klayout.db before the path changes, and CI exports it to every build.
     - .ci/run on a fresh clone; the layout faults long_mc and missing_mc
   * - F1
     - The output baseline rose 23 mV/nA with leakage.
     - a fixed threshold moves by 7 fC
     - The baseline holder fixes ``vout`` at ``vbl``, 0.4 of VDDA. The baseline moves 0.87 to
       1.04 mV from 1 to 10 nA over the three corners (run C of the design notes, section
       Baseline holder).
     - own rows baseline_leakage, holder_offset, overload_recovery; the wake rows
   * - F2
     - The ENC estimate at 10 nA was 357 to 392 e-.
     - a warm badge misses 350 e-
     - as E1
     - own row enc_10na, pending
   * - F3
     - .ci/run installed numpy into the system python3, which fails where that Python is
       externally managed.
     - CI passes here by luck
     - .ci/run puts the venv first on the path and installs nothing into the system Python.
     - .ci/run on a fresh clone with an empty HOME
   * - F4
     - D6 gave 0.58% as the worst pole-zero sample where the last whole run gave 0.28%.
     - a stale figure
     - D6 now gives 0.28% with its run.
     - this table
   * - F5
     - ``ready`` comes 18 clocks after ``pd`` falls, and the datasheet gave no range for ``clk``.
     - the wake-up row depends on an unstated clock
     - The datasheet states 0.9 to 1.0 MHz. The wake bench takes the period as a parameter.
     - own row wake_slow_clock at 0.9 MHz at ss_cold, 19.89 us
   * - F6
     - The crossings left 29 ns of peaking margin and 3 e- over the ENC stretch row.
     - thin margins at the crossings
     - ``make crossings`` was rerun with the holder as committed: the largest peaking is 646 ns
       against 675, and the ENC at 1 nA 202 to 229 e-, under the 250 e- stretch at every
       crossing. enc_10na reaches 406 e- at ff_hot_rc_high.
     - ``make crossings``, its table in the design notes, section Crossings; enc_10na pending

Review of the holder as landed
------------------------------

The landed holder was reviewed by reading its netlist, the core's reset, the sequencer, the wake
bench and the design notes, without simulation, against the wake-up over the 40 mismatch samples
at ss_cold. Items marked pending stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - A CI run took about an hour, because ``tran 2n T`` bounds the internal step at 2 ns and
       every bench spent 20 to 40 us before its first pulse.
     - no room for the next blocks, none on 2 cores
     - Each bench has its own largest step (10 ns in most, 5 ns in the model's channel run,
       20 ns in powerdown and wake), KLU for every transient, and its first pulse 5 us after an
       operating point that is already settled. Each was checked once at tt against its 2 ns
       run. The wake bench lost its two reference channels.
     - the CPU table in the design notes, section Simulation cost; .ci/run on a fresh clone
   * - H2
     - While the reset switches are closed, the shaper compares the forced ``vin`` with
       ``vrep`` at a gain near 10³ and leaves the reset at a rail.
     - misses wake-up in part of production
     - The core's seventeen switches open with ``rst_core``, four clocks before ``rst``. A hold
       switch in norsa_core_bias keeps ``vin`` on ``csa`` until ``rst`` falls, and the holder
       stays at its preset until then, so the shaper settles linearly in between.
     - wake bench, which prints the output at the fall of ``rst`` (``start_*_mv``); own row
       wake_mismatch
   * - H3
     - The fast and the working transconductors, with their own pairs, mirrors and references,
       hold levels about 2.4 mV rms apart under mismatch.
     - half the 5 mV band gone before any drift
     - Both reference ``gb``. While ``rst`` is high the working transconductor drives its own
       input to its balance point, and the fast one, wired as a follower, stores its offset
       against that point on a series capacitor. The fast loop then settles where the working
       loop holds. The second divider only precharges ``vbl`` during the reset.
     - wake bench, ``residue_*_mv`` at ``ready``; own row wake_mismatch
   * - H4
     - Cutting the fast transconductor at ``ready`` steps the output by up to about 7 mV.
     - misses wake-up
     - The fast copies share one output node behind one switch, which opens before the fast
       tail stops, and the loop's gain falls in one step from a loop that has settled. The step
       left is the working mirrors' relaxation after the boost, which 1 pF on the single-mirror
       side equalises in part.
     - wake bench, ``slope_*_mv_us`` at ``ready`` and ``after_ready_*_mv``, the largest error
       over 40 us after it
   * - H5
     - Every slow process of the core was released at the fall of ``rst``, and ``csa`` still
       fell 22 mV over 25 us after ``ready``.
     - slow drift after ``ready``
     - The copies are released four clocks early. The filter bypasses stay with ``rst``,
       because releasing them with the copies moved ``vin`` by 3 mV over 40 us and the output
       by 9 mV. What is left is the working mirrors' relaxation (H4).
     - wake bench; own row wake_mismatch
   * - H6
     - The README gave no command that sets a fresh machine up or runs the channel.
     - a new user cannot start
     - The README's Getting started gives ``bash .ci/run`` and ``make typical``.
     - both run on a fresh clone with an empty HOME
   * - H7
     - A pending reason read as cut short.
     - unclear record
     - Every pending reason is a whole sentence.
     - ``signoff/pending``
   * - H8
     - The model bench's script shared its name with the ``model`` package.
     - a fragile import
     - The script is ``benches/model_fit.py``.
     - the model bench and its pytest cases
   * - H9
     - After a long sleep or a supply ramp the holder's stored gates start off balance, 35 mV at
       ``ready`` at ss_cold.
     - misses wake-up
     - ``gw``, ``pz``, ``gfa`` held at ``vbl`` until ``rst_core`` falls
     - wake_sleep, wake_ramp; own rows wake_sleep, wake_powerup
   * - H10
     - The working pair's mirrors slewed through the auto-zero, so the stored balance followed the
       sleep or the supply ramp.
     - misses wake-up
     - two more units feed the boost's diode while ``rsw`` is high
     - wake_sleep, wake_ramp; ss crossings pending
   * - H11
     - Slow stacks and switched sinks move the unit lines after ``ready``; the cut gate-bias
       boost leaves ``vgf`` low.
     - misses wake-up at crossings
     - open; lines of their own and a fading boost failed wake_mismatch
     - twelve crossings; pending
