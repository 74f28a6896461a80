Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. The table keeps each finding with its failing case, severity, the fix taken
into the architecture, and the test or run that covers it, or the part that the check still waits for.
Where a run exists, its result is recorded in the block's design record under ``doc/design/``. Case 35
is from the review of the landed loop, logic and model, whose cases 21 to 34 and 36 to 41 are not in this
table yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The preset reached C1 only through R1, so a 40 ns preset left C1 28 to 52% of a step away and a
       hop between 0.34 and 0.46 V released the loop 71 to 83 mV off.
     - high
     - ``lf`` brings out ``vc1``; the DAC's unity-gain preset buffer drives VCTRL and ``vc1`` together
       for 60 ns to half an LSB. String and buffer draw nothing with ``en`` low.
     - ``make review-dac``: the preset into the real ``lf``, a 57-LSB step up and down, at tt, ss and ff.
       ``vc1`` lies within 0.06 mV of its final value at 60 ns at every corner against a half LSB of
       1.06 to 1.17 mV (schematic, ``doc/design/dac.md``). The model bench runs the 42 ordered hops
       with the DAC's quantisation, worst 588 ns at ss 125 °C (model).
   * - 2
     - At the passive-spread corners the phase margin fell to 46 to 49° and the bandwidth to 4.8 MHz,
       since the pump code absorbed Kvco but not R1's spread.
     - high
     - Loop-gain calibration of Icp·R1 and Kvco, 5-bit pump of 2 µA, R1·C1 = 110 ns, C2 = C1/40,
       7.5 MHz target.
     - ``coctile/loopcalc.py`` and its tests compute the margin on the open loop: with the ring's
       measured 13.8 GHz/V at tt the pump code 8 gives 7.22 MHz and 61.2° (model of the open loop).
       ``make bench-cp`` gives Icp at every code and corner (schematic). The ``model`` bench, with the
       logic's rounding rule and the 8.5 MHz target, gives 6.68 to 11.57 MHz and at least 55.7° at the
       points run (model). The ``spur`` bench, the pump, detector, filter and regulator loaded by the ring
       at the locked offset, gives the ripple that C2 leaves at the reference: a sideband of −76.3 dBc at
       tt, −79.0 at ss and −75.8 at ff against −32 dBc, VREG ripple under 5 µV against the 0.5 mV
       budget (schematic, ``doc/design/spur.md``).
   * - 3
     - With no reset on the PFD and divider, a wake or hop released the loop at an arbitrary phase and
       needed 212 to 310 ns to come within 0.1%; holding the pump by ``cp en`` also stopped the ring.
     - high
     - ``pfd`` and ``div`` have ``rst`` and are released together on one reference edge; ``cp en`` goes
       low only in standby.
     - ``make review-release``: ten reference cycles on transistors after a synchronous release at tt;
       the first PFD pulse is 292.5 ps, under one output cycle of 333.3 ps (schematic).
       ``make bench-div``: the first feedback edge follows exactly N clock edges after the release.
       ``make div-release``: with the release retimed on the divider's own clock, the first edge lies
       within 0.59 output cycle of its place at tt, ss and ff. With the wire of the ring, divider and
       detector doubled, the divider's flip-flops first gave false feedback edges at ss; they were resized
       and the loop bench at ss then ran through at 2× (``doc/design/wire-load.md``,
       ``doc/notes/div-tspc-output-dip.md``). The logic bench checks the single-edge
       release and the standby order; the wake row waits for standby.
   * - 4
     - With a 0.30 to 0.50 V window the regulator's tail left saturation at ff, −40 °C, and the pass
       device had at most 0.12 to 0.24 V of source-gate voltage at ss, 125 °C.
     - medium
     - Window 0.32 to 0.46 V, aim window 0.35 to 0.43 V, LVT pair and tail, SLVT mirror and pass device.
     - ``make review-reg``: the window sweep at ff −40 °C and ss 125 °C with the N = 6 and N = 12 ring
       loads. The tail keeps 105 mV at ff −40 °C with VCTRL at 0.32 V, the pass device needs at most
       224 mV of source-gate voltage at ss 125 °C, and VREG tracks within 4.6 mV (schematic). The
       fixed-seed mismatch run at tt (six seeds, 15 mV/√nfin) gives a tracking error of 7.49 mV at 3σ
       against 10 mV (schematic, ``doc/design/mismatch.md``).
       ``make bench-cp``: every pump current stays within 2% of its mid-window value at every corner.
   * - 5
     - The random-jitter allocation did not close: R1's noise alone gave 2.07 ps at ss.
     - medium
     - R1 of 2.5 kΩ with a 1.8 ps line, regulator raised to 0.3 mW with 2.1 ps, thermal total 3.2 ps.
     - The model bench at ss 125 °C prints jitter by source from the ISF and ``.noise`` runs: R1 1.97 ps,
       ring 2.08, regulator 1.40, pump 0.94, total 3.33 ps (estimate). ``tests/test_loopmodel.py`` holds
       R1 as the only source against a hand-computed answer.
   * - 6
     - Loss of lock needed two slips in a 32-cycle window and a one-count threshold false-triggered;
       nothing watched VCTRL drift.
     - medium
     - Counts sampled on the falling reference edge, loss of lock on the first bad window, drift
       watched against DAC codes 6 and 58, detection masked after a hop or wake.
     - The logic bench: ±0.2, ±1 and ±3% offsets give loss of lock after 269, 77 and 45 reference
       cycles; the feedback edge swept ±100 ps around the reference edge reads exact counts; a drift
       crossing sets the flag while locked (model).
   * - 7
     - A handshake on the divided clock hung when that clock stopped, and divided-domain flops could
       stay unknown through reset.
     - medium
     - An 8-bit Gray counter with asynchronous reset, sampled by two flip-flops; fewer than 8 counts
       in a window is a stopped clock.
     - The logic bench with the divided clock stopped from reset (calibration failed 67 cycles after
       reset), a 700 MHz divided clock at random phase (every count within ±1), standby, and the Icarus
       reset test with that clock stopped (no unknown output).
   * - 8
     - A target midway between two bands at the minimum overlap locked outside the aim window, and one
       failed ratio reset all seven.
     - medium
     - Every target inside some band's aim window at every corner and temperature end; neighbour band
       tried; a failed ratio is marked invalid alone.
     - The ring bench prints ``aim_margin_mv`` at both temperature ends of every corner; the worst is
       now 6.1 mV at tt under the two-temperature rule (schematic, ``make ring-bench``). The logic bench
       holds a midway target between bands that overlap 15%, and a ratio beyond the fastest band that is
       marked invalid alone and refused (model). ``make wire-study`` runs the ring bench with the wire of
       the ring, divider and detector doubled: overlap rises by 0.9 to 1.7 points, the aim margin moves
       from 5.8 to 18.7 mV at tt (a band-choice boundary), 10.5 to 9.1 at ss and 11.0 to 11.3 at ff, and
       range_high keeps at least 0.57 GHz (schematic, ``doc/design/wire-load.md``).
   * - 9
     - The 800 ns closed loop at 3.0 GHz is at least 120,000 time points with no measurement of its
       CPU time, and the loop bench repeated every block run of the model.
     - medium
     - The loop bench runs only the block measurements its comparison needs; seconds per output cycle
       are measured from a ten-cycle run first.
     - ``make review-timing``: timed runs at tt and ss give 2.4 to 2.8 CPU seconds per output cycle,
       about 110 CPU minutes for the 800 ns run, so the sign-off takes the specification's two-run form
       (``doc/design/settling.md``).
   * - 10
     - Overlap against the narrower band's span read 11.1% for bands that overlap 8.3% of the wider span.
     - low
     - Overlap is reported against the wider band's span.
     - ``tests/test_measure.py``: unequal bands in both orders, including the finding's case.

The fixed-seed mismatch run also gives the static phase error that pump and detector mismatch leave,
which no finding asked for: 13.2 ps at 3σ over six seeds at tt against the specification's 20 ps and
the architecture's 10 ps budget, after the pump's sources and sinks were degenerated (40.1 ps before,
``doc/notes/mismatch-pump-replica.md``; schematic block runs through the model's lock equation).

Second review
-------------

After the first loop was built, the control logic and standby were read again for mode changes, and the
changes to the plan by one more reviewer given only the requirements, the plan and the measured figures
of the first design. Cases 11 to 15 were also raised on the first reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - Drift started a recalibration by itself under a running tile, which opened the loop and clocked the
       tile far above its target for about 4 µs.
     - high
     - Drift sets only its sticky flag. Calibration runs after reset or on software's command with the
       tile clock gated, and ``locked`` is low through every release and calibration.
     - The logic bench (``make logic-bench``, model): a crossing of code 58 while locked sets drift, changes
       no code and leaves the loop closed, and ``locked`` is checked low through every calibration and for
       128 cycles after every release; ``failures = 0``.
   * - 12
     - The DAC string hung from ``vdd``, so its codes moved with the supply, a valid slow-corner target
       was marked invalid, and a wake after a supply move preset 20 mV off.
     - high
     - ``dac`` takes the supply-independent input ``vref`` and hangs its string from it.
     - ``make dac-supply``: every one of the 64 taps lies within 0.0027 LSB of its value at 0.70 V at 0.665
       and 0.735 V (ss; 0.0005 LSB at tt and ff, schematic). The wake model with the supply moved waits for
       standby (``bench-standby``).
   * - 13
     - A hop to an entry calibrated at the other temperature end landed outside the window and, with
       detection masked, was never recovered.
     - high
     - The band chosen at either end must hold its target between codes 6 and 58 at the other end.
       Drift is propagated to every entry, a watchdog ends the mask after 500 reference cycles, and an
       entry outside codes 6 to 58 is stale.
     - The ring bench prints ``aim_margin_mv`` under the two-temperature rule at all six points, worst
       6.1 mV at tt (schematic). The model bench's hops from tables calibrated at the other end, with the
       logic's drift correction, give 588 ns at ss 125 °C (model). The logic bench's watchdog case sets
       loss of lock 499 cycles after a release that never locks and marks the entry stale.
   * - 14
     - The wake figure left 40 ns for the bias, regulator, rail and ring to start from a dead state, and no
       bench started the ring from a dead rail.
     - medium
     - The wake time counts from the wake request and includes the start-up measured on transistors from
       settled standby.
     - Not built yet: standby, its wake bench and ``wake_relock_ns`` stand in ``signoff/pending``
       (``bench-standby``, ``coctile:spec:wake_relock``).
   * - 15
     - A ratio written during standby woke with the old ratio's captured code or band.
     - medium
     - Wake uses the captured code only when the ratio is unchanged, and the requested entry otherwise.
     - The logic bench's standby case writes a new ratio during standby and wakes from that ratio's entry,
       locked 181 cycles after the wake request (model). The wake model waits for standby
       (``bench-standby``).
   * - 16
     - Drift was propagated only at lock, so the first hop after a temperature move preset from an old
       code and needed about 230 ns of pull-in.
     - high
     - VCTRL is captured in the comparator's 64-cycle slot and at standby entry, and every capture is
       propagated; the calibration pass's own locks are not. A capture at each hop request was dropped
       later: it added 27 reference cycles to every hop, and with it the hop from a table of the other
       temperature end reached 604 ns at ss 125 °C. A hop now uses the last slot's capture and ends one
       under way.
     - The model bench runs hops with the temperature moved during the run and the drift of the last
       capture; the logic bench's hop after a temperature move presets from the corrected code (39 against
       30 calibrated, 1.1 mV from the level, 4 cycles after the request), and its hop during a slot's
       capture stops the SAR and presets the target's entry within 4 cycles (model). The fixed-seed
       mismatch run at tt leaves the comparator 0.074 mV of offset after the two swapped conversions at
       3σ, against 1 mV, once the preamplifier's loads kept its pair's headroom (schematic,
       ``doc/design/mismatch.md``).
   * - 17
     - A pump code chosen at one temperature end was kept at the other, where the ring's gain differs by a
       factor of 1.8 to 2, so the bandwidth left 5 to 12 MHz.
     - high
     - The pump current follows the ring's gain over temperature by design.
     - ``make gain-cp``: with one pump code, Icp·Kvco at 125 °C lies within −4.6 to +1.3% of its value at
       −40 °C at tt, ss and ff (schematic, ``doc/design/cp.md``). The ring bench prints the product at both
       ends at each point, and the model bench's bandwidth and margin carry the pump code from the other end.
   * - 18
     - The first CPU table summed to 116 minutes without faults against a recount near 210.
     - high
     - Budgets restated with faults, impulse and noise runs only at ss, faults aimed at rows held at one
       corner, and work cut rather than checks.
     - CPU minutes per bench point from the sign-off's own logs are recorded in the README with the wall
       time of ``.ci/run``: 170 CPU minutes and 32.2 minutes on 8 cores with three faults caught, the spur
       and mismatch benches. The third fault, ``lock-pump-steering``, aims at ``lock_typical`` (tt alone);
       its loop bench runs its settling run to the fixed end after the points, 12.7 minutes of wall time
       for the faults, which takes the sign-off 2.2 minutes over 30 (``signoff-time``). The loop, ring and
       model benches are still over their lines at some points (``loop-budget``, ``ring-budget``,
       ``model-budget``).
   * - 19
     - A bandwidth target at the jitter minimum, near 35 MHz, left 45 to 48° at the box corners.
     - medium
     - The margin sets the target: the highest bandwidth that holds 50° with a few degrees to spare.
     - ``make model-sweep`` at ss 125 °C: the target is 8.5 MHz, which gives 7.29 to 11.57 MHz and at least
       55.7° over the spread (model, ``doc/plots/jitter_bandwidth.png``, ``doc/design/model.md``).
   * - 20
     - Three different windows served the stale mark, the ring rule and the drift flag, so an ordinary
       temperature swing made lockable entries stale.
     - medium
     - One window, DAC codes 6 to 58, for all three.
     - The logic's drift flag and stale mark and the ring bench's rule all use the taps of codes 6 and 58.
       The model bench's hops include every target with its level moved to those taps (192 ns at ss
       125 °C); a preset at code 6 or 58 far from the level, which no valid entry holds, is printed apart
       as ``hop_edge_preset_ns`` (820 ns at ss, model, ``doc/notes/model-edge-preset.md``).
   * - 35
     - The pump-steering fault stopped the loop bench at its pump check, and the sign-off counts a fault
       as caught only when a row's figure goes from pass to fail, so the fault was an error, not a catch.
     - high
     - A loop that does not lock prints a failing lock time instead of stopping: a settling run that has
       not held lock runs to a fixed end, 600 ns after the release and 30 cycles, and prints the opening
       of its final stretch (640.5 ns). A pump side without current releases the loop without the model,
       and the ten cycles' count and sign are held by rows of their own (``cycles_count``,
       ``cycles_correction``).
     - The sign-off's fault check, ``lock-pump-steering`` against ``lock_typical`` at tt
       (``doc/design/settling.md``, ``doc/notes/loop-fault-no-lock.md``); tests of ``lock_bound``,
       ``lock_figures`` and the settling run's figures and fixed end in ``tests/``.
