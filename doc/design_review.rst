Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. Each table keeps every finding with its failing case, severity, the fix taken
into the architecture, and the test or run that covers it, or the part that the check still waits for.
Where a run exists, its result is recorded in the block's design record under ``doc/design/``. Cases 21
to 41 are from the third review, of the landed loop, logic and model, and cases 42 to 60 from the fourth,
of standby, the wake, the flow and the datasheet, and cases 61 to 82 from the fifth, of the static phase
error, the wake's release state, the logic's hop acceptance and where the sign-off's CPU goes; each stands
in a table of its own.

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
       1.06 to 1.17 mV (schematic, ``doc/design/dac.md``). The model bench in the sign-off runs the 42
       ordered hops with the DAC's quantisation, worst 512 ns at ss 125 °C from a table calibrated at
       −40 °C (model).
   * - 2
     - At the passive-spread corners the phase margin fell to 46 to 49° and the bandwidth to 4.8 MHz,
       since the pump code absorbed Kvco but not R1's spread.
     - high
     - Loop-gain calibration of Icp·R1 and Kvco, 5-bit pump of 2 µA, R1·C1 = 110 ns, C2 = C1/40,
       7.5 MHz target.
     - ``coctile/loopcalc.py`` and its tests compute the margin on the open loop: with the ring's
       measured 13.8 GHz/V at tt the pump code 8 gives 7.22 MHz and 61.2° (model of the open loop).
       ``make bench-cp`` gives Icp at every code and corner (schematic). In the sign-off the ``model``
       bench, with the logic's rounding rule and the 8.5 MHz target, gives 6.62 to 11.84 MHz and at
       least 56.5° over tt 25 °C, ss 125 °C and ff −40 °C (model). The ``spur`` bench, the pump,
       detector, filter and regulator loaded by the ring at the locked offset, gives the ripple that C2
       leaves at the reference: a sideband of −76.3 dBc at tt, −79.0 at ss and −75.8 at ff against
       −32 dBc, VREG ripple under 5 µV against the 0.5 mV budget (schematic, ``doc/design/spur.md``).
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
     - In the sign-off the model bench at ss 125 °C prints jitter by source from the ISF and ``.noise``
       runs: ring 2.08 ps, R1 2.00, regulator 1.42, pump 0.45, total 3.25 ps (model estimate).
       ``tests/test_loopmodel.py`` holds R1 as the only source against a hand-computed answer.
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
     - The ring bench prints ``aim_margin_mv`` at the −40 °C point of every corner, which runs both
       temperature ends; the worst is now 5.8 mV at tt under the two-temperature rule (schematic,
       ``make ring-bench``). The logic bench holds a midway target between bands that overlap 15%,
       and a ratio beyond the fastest band that is marked invalid alone and refused (model).
       ``make wire-study`` runs the ring bench with the wire of the ring, divider and detector doubled:
       overlap rises by 0.9 to 1.7 points, the aim margin moves from 5.8 to 18.7 mV at tt (a
       band-choice boundary), 10.5 to 9.1 at ss and 11.0 to 11.3 at ff, and range_high keeps at
       least 0.57 GHz (schematic, ``doc/design/wire-load.md``).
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

The fixed-seed mismatch run also gave the static phase error that pump and detector mismatch leave,
which no finding asked for: 13.2 ps at 3σ over six seeds at tt against the specification's 20 ps and
the architecture's 10 ps budget, after the pump's sources and sinks were degenerated (40.1 ps before,
``doc/notes/mismatch-pump-replica.md``; the mismatch bench's seeded block runs through the model's lock
equation, ``doc/design/mismatch.md``). The row now adds the settled loop's own offset and is printed by
the loop bench, 13.47 ps at tt (case 22).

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
       and 0.735 V (ss; 0.0005 LSB at tt and ff, schematic). The held-node and wake benches run with the
       supply moved 5% either way (``make wake-bench``, schematic, ``doc/design/wake.md``): the cold wake
       moves by under 2 ns, and the level that standby leaves at 125 °C by ±33 to ±36 mV. The model bench
       takes those runs into the wake relock at every supply (``--wake-run``, model); the sign-off's points
       run the wake's short runs in their place, 2.0 to 2.5 CPU minutes a point in the sign-off of commit
       fc02766.
   * - 13
     - A hop to an entry calibrated at the other temperature end landed outside the window and, with
       detection masked, was never recovered.
     - high
     - The band chosen at either end must hold its target between codes 6 and 58 at the other end.
       Drift is propagated to every entry, a watchdog ends the mask after 500 reference cycles, and an
       entry outside codes 6 to 58 is stale.
     - The ring bench prints ``aim_margin_mv`` under the two-temperature rule at the −40 °C point of
       every corner, from its runs at both ends, worst 5.8 mV at tt (schematic). The model bench's hops
       from tables calibrated at the other end, with the logic's drift correction, give 512 ns at ss
       125 °C in the sign-off (model). The logic bench's watchdog case sets loss of lock 499 cycles
       after a release that never locks and marks the entry stale.
   * - 14
     - The wake figure left 40 ns for the bias, regulator, rail and ring to start from a dead state, and no
       bench started the ring from a dead rail.
     - medium
     - The wake time counts from the wake request and includes the start-up measured on transistors from
       settled standby.
     - ``make wake-bench`` at every corner and both temperature ends, by hand (schematic,
       ``doc/design/wake.md``): from the standby operating point, with the held nodes where 100 µs left
       them, the ring starts without a kick and never latches. With a 16-cycle wake the start-up fitted
       at four of the seven points, and at ss 125 °C the preset from the leaked 0.63 V left VCTRL 28 LSB
       high at the release; the logic's wake now holds 32 cycles. ``wake_relock_ns`` from those runs
       (model) and the sign-off's missing wake runs stand in ``signoff/pending``
       (``coctile:spec:wake_relock``, ``pump-cold-wake``).
   * - 15
     - A ratio written during standby woke with the old ratio's captured code or band.
     - medium
     - Wake uses the captured code only when the ratio is unchanged, and the requested entry otherwise.
     - The logic bench's standby case writes a new ratio during standby and wakes from that ratio's entry,
       locked 197 cycles after the wake request (model). The wake model runs every target written in
       standby after a table of the other temperature end, at the drift rule's corrected code; in the
       sign-off of commit 333c5ea the worst wake takes 252 to 328 ns, over 300 at tt −40 °C and at both
       ends of ss (model, ``doc/design/model.md``, ``coctile:spec:wake_relock``).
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
       for the faults, which took the sign-off 2.2 minutes over 30 then; the fault now aims at a model row
       (case 75). In the sign-off of commit fc02766 only the loop points lie over their line
       (``loop-budget``).
   * - 19
     - A bandwidth target at the jitter minimum, near 35 MHz, left 45 to 48° at the box corners.
     - medium
     - The margin sets the target: the highest bandwidth that holds 50° with a few degrees to spare.
     - ``make model-sweep`` at ss 125 °C, the run recorded at commit 5b47fb9: the target is 8.5 MHz, which
       gave 7.29 to 11.57 MHz and at least 55.7° over the spread (model, ``doc/plots/jitter_bandwidth.png``,
       ``doc/design/model.md``). At that target the sign-off's model bench gives 7.19 to 11.84 MHz and
       56.5° at ss 125 °C (model).
   * - 20
     - Three different windows served the stale mark, the ring rule and the drift flag, so an ordinary
       temperature swing made lockable entries stale.
     - medium
     - One window, DAC codes 6 to 58, for all three.
     - The logic's drift flag and stale mark and the ring bench's rule all use the taps of codes 6 and 58.
       The model bench's hops include every target with its level moved to those taps (192 ns at ss
       125 °C in the model record's run by hand, ``doc/design/model.md``); a preset at code 6 or 58 far
       from the level, which no valid entry holds, is printed apart as ``hop_edge_preset_ns`` (820 ns at
       ss in the same run, model, ``doc/notes/model-edge-preset.md``).

Third review
------------

Once the logic, the model, every corner, the spur bench, the wire-load study and the mismatch run had
landed, the block netlists and their sign-off benches, the logic's sequences, the model's equations
against its committed parameter files and the records against the runs they cite were read again. One
more reviewer then read the change to lock detection and drift correction that cases 28 to 30 called for;
the architecture already takes that reviewer's cases 36 to 40.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - The pump's steering switches load each of ``up``, ``upb``, ``dn`` and ``dnb`` with 62 fins of gate
       at every code, while the detector's bench, the model's reset-pulse deck and the mismatch run's
       detector deck load each output with two two-fin gates, about a fifteenth of it, so every detector
       figure was taken on that light load.
     - high
     - The detector's benches carry the pump's own switch array, the detector's drivers are sized for it,
       and every detector figure and the model's reset pulse are taken on that load.
     - Done: ``make bench-pfd`` runs the detector on the pump itself (``blocks/cp.sp`` at code 31, the
       heavier load, biased as in the loop decks) at tt 25 °C and at every corner at −40 and 125 °C, and
       the model bench, the loop bench and its seeded copies read one coincident-edge deck,
       ``benches/pfd_coincident.sp``, with the same load. The outputs now taper through three inverters to
       16-fin drivers. On that load the reset pulse is 42.7 to 76.5 ps, the UP/DN skew at most 0.76 ps and
       the pair skews at most 1.11 ps (schematic, ``doc/design/pfd.md``); the first design's drivers gave
       4.4 ps of up/upb skew there at tt. The loop bench runs on the resized detector at tt, ss and ff,
       where the coincident deck gives a reset pulse of 56.04, 76.34 and 43.11 ps
       (``signoff sim signoff/coctile.toml loop --corner C``, schematic, ``doc/design/settling.md``). The
       model and spur benches and the wire-load study were not run again with it.
   * - 22
     - The mismatch row is 3σ about the mean of lock-equation values whose nominal is −0.15 ps, while the
       loop itself locks at −8.2 ps at tt. With each seed's shift added to the loop's own offset the row
       reads 16.7 to 20.2 ps against 20 ps, not 13.2.
     - high
     - Each seed's shift is added to the settled loop's offset at the same corner, and the row is the
       worst seed, or the mean's magnitude plus 3σ, of those sums.
     - Done: the loop bench now prints the row ``mismatch_static_phase_error`` at tt. Each seed's shift of
       the lock equation from the nominal copy, from the seeded pump's UP/DN currents at the loop's lock
       level and pump code and the seeded detector's widths on the pump's switches, is added to the
       settled loop's own −1.314 ps, and the row is the mean's magnitude plus 3σ of those sums: 13.47 ps
       (mean −0.34 ps, σ 4.38 ps), worst seed 2 at +6.16 ps, feedback late, against 20 ps and over the
       architecture's 10 ps (``signoff sim signoff/coctile.toml loop --corner tt``, schematic block runs
       through the model's lock equation, ``doc/design/settling.md``). The nominal copy's equation gives
       −0.16 ps. The mismatch bench keeps the comparator and regulator rows, 0.074 and 7.486 mV at 3σ
       (``signoff sim signoff/coctile.toml mismatch --corner tt``, 2.74 CPU minutes, schematic). The
       seeded settling run of seed 2 (``make mismatch-settling``, pump and detector seeded, schematic)
       settles at +6.98 ps against the nominal copy's −1.26 ps, a shift of +8.24 ps where the equation
       gives +7.48 ps (``doc/design/mismatch.md``).
   * - 23
     - The static phase error comes from a feedback edge made by a tanh source through 1 kΩ and 10 fF,
       with the DAC and comparator off VCTRL and a stop whose final drift is printed but not judged. The
       whole loop on transistors at tt read +0.64 ps against the settling run's −8.2 ps, and with doubled
       wire the settling run stopped while still closing by 0.24 ps a cycle.
     - high
     - The settling run's feedback edge comes from a copy of the divider's output stage clocked from the
       behavioural phase, the DAC and comparator stay on VCTRL, and the run ends when its drift over the
       filter's remaining tail is under 1 ps, or at its fixed end. The loop's own offset is traced and
       removed where it arises.
     - Built, with the DAC and comparator shown off the loop instead of kept on it: the settling run's
       ``fb`` comes from the divider's own output flip-flop and driver (``div_output``) on a prescaled
       clock from the counted phase, and the first-edge rule places the edge N cycles and the divider's
       delay after the release (``doc/notes/loop-settling-release-phase.md``). The DAC parks its idle
       output at the string's middle, and ``make dac-idle`` shows at most 0.85 nA into the filter at every
       corner and both temperature ends, under 0.31 ps (schematic, ``doc/design/dac.md``), so the settling
       run leaves both out. The run ends when its final drift times R1·C1 leaves under 1 ps, or goes on to
       729 ns and gives no static figure if it still drifts there; planned from the model to a quarter of
       the rule the tt run had 1.72 ps of tail left at 401 ns, so the plan takes a twentieth, 541 ns at tt
       (``doc/design/settling.md``). With the detector resized
       for the pump's load (case 21) the loop bench gives −1.314 ps at tt, +0.877 ps at ss and +5.869 ps
       at ff, positive with feedback late, inside the architecture's 10 ps
       (``signoff sim signoff/coctile.toml loop --corner C``, schematic), and ``make lock-point`` gives
       the detector and pump's own lock point at +2.10, +0.71 and +8.67 ps, 3.4, 0.2 and 2.8 ps from the
       loop (schematic). With the first drivers the loop locked at −8.22, −5.85 and −4.97 ps and the lock
       point lay at −7.79, −6.34 and −6.72 ps, because the detector's output pairs crossed 3.6 to 3.7 ps
       apart under the 62-fin load (``doc/notes/loop-settling-lock-point.md``); they now cross at most
       1.11 ps apart. The offset is reduced, not removed: +5.87 ps remains at ff.
       ``make model-transistors``, every block on transistors for 500 ns at tt, gave −7.80 ps at commit
       38a309c, on the first drivers, 0.41 ps from that commit's settling run; with the resized detector
       it gives +7.07 ps, about 8 ps late of the settling run, over the 2 ps of the two-run form. The same
       loop started at the lock level from the pump's operating point, as the ten cycles start, reaches
       −3.61 ps after 30 cycles with or without the DAC and comparator, 2.3 ps from the settling run, so
       the gap lies in the 500 ns run's own start, whose cause was not found (schematic,
       ``doc/notes/loop-transistor-offset-gap.md``). With the loop decks' charge tolerance of case 42 the
       500 ns run locks 0.80 ps late of the settling run, inside the 2 ps, and the open item is closed.
   * - 24
     - Where the regulator's response cannot be fitted within 5%, the model bench prints a note and takes
       a pole fitted to the phase, so a peaking regulator passes the bandwidth and margin rows, and the
       jitter fault is caught only through that path.
     - high
     - The regulator's fit, two poles and the rail capacitor's zero, is held to the measured response
       within 0.5 dB and 3° up to three times the crossover, serves every part of the model and fails the
       bench when it misses. Its peaking is printed.
     - Not built: where ``benches.reg.hreg`` misses 5% from 1 to 25 MHz, the model bench still takes the
       real pole that follows the phase of the same ac deck up to 25 MHz, and no peaking is printed
       (``doc/design/model.md``). The sign-off catches ``jitter-regulator-tail`` (``jitter_rms_ps`` =
       6.24 at ss, model) only through that pole (``doc/notes/noise-fault-regulator-fit.md``).
   * - 25
     - The settling and ten-cycle decks start the pump's dump node, replica node and bias core at 0 V and
       release at 9 ns, while the pump itself takes 47 to 77 ns to start, so the release sees neither a
       hop's settled pump nor a wake.
     - medium
     - Both runs start from the pump's settled operating point, written by the same bench, and show the
       dump node within 5 mV of VCTRL at the release.
     - Done: the loop bench writes an ``.op`` of the pump at each run's start level in its own run folder
       (``benches/loop_pump_start.sp``) and starts every node of the pump, ``ibias`` and ``vbn`` from it;
       each run prints the dump node less VCTRL at the release, and the row ``pump_start`` holds the
       larger to 5 mV. Under ``signoff sim signoff/coctile.toml loop --corner C`` it reads +0.418 /
       +0.347 mV at tt, +0.029 / +0.010 mV at ss and +0.437 / +0.411 mV at ff (settling run / ten cycles),
       met at every corner (schematic, ``doc/notes/loop-pump-start.md``, ``doc/design/settling.md``). At
       ss −40 °C, where the bench stops in its regulator fit (case 27), a copy run by hand gave +0.362 /
       +0.367 mV before the detector's resize (recorded at commit 5f48eb1). The former start left the dump
       node 9.1 mV high at the release at tt.
   * - 26
     - The loop and spur decks feed ``ibias`` from an ideal 10 µA source with 2 fF, where the
       specification asks for a real source impedance and the pump and regulator benches use 10 MΩ and
       100 fF.
     - low
     - Every deck drives ``ibias`` through the same source impedance.
     - Done in every deck but the loop bench's regulator ac deck: the loop bench's other decks and the
       spur, ring, noise, mismatch and behavioural decks drive ``ibias`` with 10 µA through 10 MΩ with
       100 fF (``benches/bias_source.sp``), as the pump, regulator, standby and wake decks already did.
       With it the loop bench's one-pole regulator fit at tt missed its 5% by 0.011% (5.011%), so
       ``benches/loop_regulator.sp`` alone keeps the ideal 10 µA with 2 fF until the fit carries the rail
       capacitor's zero (``doc/notes/loop-regulator-fit-margin.md``; case 24), and the loop bench runs at
       tt, ss and ff (case 23). Of the spur, ring, noise and mismatch benches the spur bench at tt was run
       again, −76.26 dBc as before (2.8 CPU minutes), and the mismatch bench at tt (case 22); the ring and
       noise benches were not.
   * - 27
     - At ss −40 °C the pump current is lowest (11.45 µA, 35% under tt) and a charge-type offset grows as
       its inverse, yet that point has no pump window run with the present pump and no loop run, and the
       pump's wake there overruns the 60 ns preset.
     - medium
     - The pump window and the loop bench at ss −40 °C become make targets, and their results are
       recorded.
     - Partly done: ``make window-cp-cold`` runs the pump window there: worst deviation −0.73%, mismatch
       +0.23%, dump −2.5 mV, start-up 78.6 ns, 1.114 µA a code (schematic, 2.9 CPU minutes,
       ``doc/design/cp.md``). ``make settling-cold`` runs the loop bench there, which stops in its
       regulator fit (one pole within 6.54% against 5%, with either bias source), so that point has no
       loop figure from the present design. By hand with the fit taken within 10% it gave 116.51 ns,
       −11.26 ps, Icp 11.10 µA, count and correction met and a model gap of 27.25% on that pole
       (schematic, recorded at commit 5f48eb1, before the detector's resize and the divider's output stage
       on ``fb``); it was not run again, and the model figure waits for case 24.
   * - 28
     - Lock needs four exact 32-cycle count windows, so ``locked`` stays low for at least 512 ns after
       every release; the logic bench's hop and wake reach ``locked`` after 712 and 724 ns, over the 600
       and 300 ns relock rows, while the tile runs on ``clkout`` only while ``locked`` is high. A count
       also confirms the frequency only to one edge a window.
     - high
     - The ``lockdet`` block declares lock from the phase, after n samples in a row with the feedback
       edge within ±W of the reference edge; the count windows keep loss of lock.
     - Not built: the ``lockdet`` block and its bench are not designed yet; the logic still declares lock
       after four exact windows, and the logic bench reads 178 cycles (712 ns) from a hop's hold, which
       starts 4 cycles after the request, and 197 cycles (788 ns) from a wake request to ``locked``
       (model, ``doc/design/logic.md``). The model prints no time to ``locked``.
   * - 29
     - With the default four windows a LOCKCFG length of 125 or more meets the 500-cycle watchdog first,
       so every release expires and a calibration marks all seven entries stale; a length written while
       locked makes the running window inexact and drops lock.
     - medium
     - LOCKCFG is latched at each release and clamped so that lock can be declared inside the watchdog.
     - Not built: LOCKCFG is read as written, with a length under 8 taken as 8 and 0 windows as 1
       (``doc/design/logic.md``), and the logic bench has no case for either.
   * - 30
     - Locked at N = 12 with code 35, software restores a saved TABLE[12] with code 20; the next slot
       capture reads 15 codes of drift and moves every other entry up by 15, marking those above 58
       stale, and a read-modify-write across a capture adds that drift twice.
     - high
     - The logic keeps the drift in registers of its own against bases latched at each release and never
       reads it back from the writable table.
     - Done, on the drift referred to the calibration of case 91 in place of bases latched at releases: a
       TABLE write sets that entry's reference alone, and a slot capture writes nothing. Logic bench in the
       sign-off: ``table_write_to_running_entry`` (TABLE[12] written while locked at N = 12 moves no other
       entry) and ``read_modify_write_across_update`` (a word read, an update, the word written back: the entry
       is its written code referred to the reading at the write, the others unmoved), with
       ``table_write_during_walk`` and ``table_write_in_standby`` (``doc/design/logic.md``).
   * - 31
     - The dead-ring case turns the whole plant off, so the loop-gain reading fails first, and the
       stopped-clock path of the count windows, which a ring that fails to start under a working pump
       would take, is run by no case.
     - medium
     - In the plant only the divided edges depend on the ring; the dead-ring case must fail after the
       first count window, and a ring that dies during a later ratio's count is added.
     - Not built: the plant's dead ring still stops the whole plant (``coctile/plant.py``), and
       ``dead_ring`` fails calibration 67 cycles after reset, at the loop-gain reading before any count
       window (model, ``doc/design/logic.md``); no case stops the ring during a later ratio.
   * - 32
     - The model's bandwidth is the open loop's unity-gain frequency, as the limits define it, while the
       closed loop's −3 dB bandwidth at ss is 12.2 MHz at N = 7 and 17.3 MHz at N = 8 with 1.6 dB of
       peaking, so a reader who takes the usual jitter-transfer bandwidth reads the row as failed.
     - medium
     - The limits keep the crossover, the convention of the common PLL design tools; the datasheet states
       it and gives the closed-loop −3 dB bandwidth and peaking beside it.
     - The model bench in the sign-off prints the closed loop's −3 dB bandwidth and peaking beside the
       crossover (``closed_bw_min_mhz``, ``closed_bw_max_mhz``, ``closed_peaking_db``): 12.20 to 22.32 MHz
       with 1.43 dB at ss 125 °C, 10.16 to 16.75 MHz with 1.87 dB at ff −40 °C, 11.35 to 16.74 MHz with
       1.80 dB at tt 25 °C (model), tested on first- and second-order loops of known answer in
       ``tests/test_loopmodel.py``. ``doc/datasheet.md`` states that the rows hold the crossover and gives
       both.
   * - 33
     - The pump's whole noise density is weighted by its on-time share of 0.022, so its flicker, which
       goes with the square of that share, is overstated about 45 times in band.
     - low
     - White noise weighted by the share, flicker by its square.
     - Not done: ``coctile.noise.sources`` still weights the pump's whole density by its on-time share
       (``doc/design/noise.md``), and ``tests/test_loopmodel.py`` has no case with a known share. The
       pump gives 0.45 ps of the sign-off's 3.25 ps at ss (model estimate).
   * - 34
     - This table and the model record quoted an older model run (588 ns, 6.68 to 11.57 MHz, 55.7°,
       3.33 ps) beside the sign-off's 512 ns, 6.62 to 11.84 MHz, 56.5° and 3.25 ps, and the README gives
       both 55.7° and 56.5° at ss.
     - medium
     - Every figure is restated from the present sign-off or labelled with the run and commit that made
       it.
     - Rows 1, 2, 5, 8, 13, 19 and 20 of this review now give the sign-off's figures or name the run that
       made theirs. ``doc/design/model.md`` still tabulates its runs by hand (588 ns, 7.29 to 11.57 MHz
       and 55.7° at ss 125 °C, 3.33 ps) above the sign-off's figures, and the README's bandwidth-target
       row gives the sweep's 5.7° to spare at ss (``make model-sweep``, recorded at commit 5b47fb9)
       beside the sign-off's 56.5°.
   * - 35
     - The pump-steering fault stopped the loop bench at its pump check, and the sign-off counts a fault
       as caught only when a row's figure goes from pass to fail, so the fault was an error, not a catch.
     - high
     - A loop that does not lock prints a failing lock time instead of stopping: a settling run that has
       not held lock runs to a fixed end, 600 ns after the release and 30 cycles, and prints the opening
       of its final stretch (640.5 ns). A pump side without current releases the loop without the model,
       and the ten cycles' count and sign are held by rows of their own (``cycles_count``,
       ``cycles_correction``).
     - The sign-off's fault check, ``lock-pump-steering`` against ``lock_typical`` at tt. With the
       divider's output stage and the judged end the patched bench read a failing ``lock_time_ns`` of
       640.51 (``make lock-fault``, commit 9e6606c, schematic), and with the pump's settled start 640.51
       again, with ``dump_offset_at_release_mv`` = 15.023, which also fails ``pump_start``, and
       ``correction_sign_ok`` = 0 (a patched copy whose regulator ac deck kept the ideal source, recorded
       at commit 1950161; ``doc/design/settling.md``, ``doc/notes/loop-fault-no-lock.md``). The committed
       loop bench now runs at tt (case 26), so ``lock_typical`` has a passing figure, 84.51 ns, for the
       fault to turn; the fault was not run on the resized detector. Tests of ``lock_bound``,
       ``lock_figures`` and the settling run's figures and fixed end are in ``tests/``.
   * - 36
     - W spreads 2 to 1 over corners: at 70 ps, 32 samples bound the frequency error only to 0.11%, and
       at 35 ps the static phase error limit plus six times the rms phase error (39.5 ps) is refused.
     - high
     - W is 40 ps at its smallest, setup and delay mismatch included, and 80 ps at its largest, with
       n = 41 samples, which bounds the frequency error to 2W / ((n − 1) Tref), 0.1% at 80 ps.
     - Not built: the ``lockdet`` block, its bench (``window_min_ps``, ``window_max_ps``) and the logic's
       count of samples inside wait for the block's design; the logic still declares lock from count
       windows (``doc/design/logic.md``).
   * - 37
     - At ss a hop from N = 6 to 7 is within 0.1% 96 ns after the request, but its phase error decays
       with a tail of about 120 ns, so ``locked`` comes 296 ns after the 0.1% point, not within 130 ns.
     - high
     - The time to ``locked`` is taken from the phase, and the model prints it for every hop and the wake
       at both ends of W.
     - Not built: the model prints no time to ``locked``; ``hop_relock_ns`` is timed to the 0.1% point
       alone, worst 512 ns at ss 125 °C in the sign-off (model), and the wake waits for standby
       (``bench-standby``).
   * - 38
     - One drift share per band cannot serve band 3 at ss, which holds N = 6 (1 code of move between the
       temperature ends) and N = 7 (8 codes), and a share applied to each slot's ±1-code capture rounds
       into the table at every slot, so dither adds up and shares under one half never move.
     - high
     - Each entry has its own share by band and code, applied once to the cumulative drift from the bases
       latched at the release; an entry that moves too little to resolve the others is not used as the
       source.
     - Done in another form (case 89): every entry's move comes from the temperature reading, not from a
       source entry, by a rule per ratio on the entry's code, band and reference reading, applied once to the
       reading's move since the reference and rounded once, so no share of a slot's dither accumulates. The
       rule's table at every corner (``make slope-rule``, ``doc/design/drift.md``) and the model bench's hops
       from a table of the other temperature end in the sign-off (``hop_relock_ns``,
       ``rule_preset_error_codes``); the logic bench's ``hop_chain`` holds every preset within the rule's worst
       error.
   * - 39
     - With a private register of the last capture, the first capture after a hop into another ratio
       reads the whole code difference of the two entries as drift, or counts a temperature move twice.
     - high
     - Bases are latched at every release, and the first capture after a release is not propagated.
     - Done in another form (case 91): nothing is latched at a release and no capture feeds the drift, so
       the first capture after a hop counts nothing. Logic bench in the sign-off:
       ``hop_after_temperature_move`` (a table written at tt 25 °C, the plant moved to 125 °C, a hop presets
       within the rule's worst error of the plant's level, −0.08 codes by hand).
   * - 40
     - A sampled complex regulator response has no state, so the hop runs, the logic bench's plant and
       the model comparison would have stayed on a fitted pole while the loop gain used the measured
       response.
     - medium
     - One fit, held to the measurement, serves every part of the model.
     - The model's real poles already serve the open loop, the noise transfers and the cycle-by-cycle
       loop that the hops, the logic bench's plant and the loop bench's comparison run
       (``doc/design/model.md``); a fit held to the measured response waits for case 24.
   * - 41
     - The ten-cycle transistor run at ff stops with a time step too small shortly after its release, a
       Newton failure that moves with the time points and has no circuit node as its cause, so ff has no
       count, sign, power or model figure.
     - high
     - Such a stop may be cured by a solver setting on the runs that need it, recorded in the bench's
       note with its reason and CPU cost.
     - Done: the ff ten-cycle run alone takes a 3 ps largest step (``CYCLES_STEP`` in
       ``benches/settling.py``), recorded with its reason and cost in
       ``doc/notes/loop-cycles-ff-timestep.md``: 555 CPU seconds for the ten cycles, about 2.3 minutes
       more than at 4 ps (recorded at commit 5f48eb1). Under
       ``signoff sim signoff/coctile.toml loop --corner ff`` on the resized detector the ff point reaches
       its end with every figure: ``lock_time_ns`` 160.51, ``static_phase_error_signed_ps`` +5.869,
       ``count_ok`` 1 (12 output cycles in every cycle), ``correction_sign_ok`` 1, ``power_mw`` 0.8147,
       ``model_error_pct`` 13.04 and ``dump_offset_at_release_mv`` 0.437 (schematic,
       ``doc/design/settling.md``). Its settling run stopped at the release at 4 ps and was repeated once
       at 3 ps, as the bench does for such a stop (``doc/notes/loop-settling-step.md``).

Fourth review
-------------

After standby, the wake, the flow, the datasheet and the detector on its real load had landed, the
changed block netlists, the loop, standby and wake benches, the logic with a synthesis kept in hierarchy
to count its cells by module, its flow, and the datasheet and records against the runs they cite were
read again, and the lock-point bench was rerun with only its step changed. Cases 53 to 57 are one more
reviewer's reading of the plan's fixes, cases 58 and 59 are from the datasheet's sequences run through an
APB bus model from outside the project, and case 60 is from the datasheet's pin table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 42
     - The detector's outputs switch in 2.6 to 5.2 ps while the loop decks run on a 4 ps largest step,
       and the lock-point bench gives +5.62, +2.10 and +1.88 ps at 4, 3 and 1 ps, so the loop's lock
       point is not converged at the decks' step.
     - high
     - Every figure that rests on a charge balance moves by less than 0.2 ps when its step is halved over
       the pull-in and the settled stretch; one recorded step rule in every loop deck.
     - Done for the lock point: with ngspice's default charge tolerance of 10 fC the truncation-error
       control never shortens the step at a detector edge, so every point sat on the largest step. With
       ``chgtol`` = 1e-18 C the control paces the step through each edge, and the lock-point bench on the
       real bias source moves by 0.023, 0.040 and 0.045 ps at tt, 0.067 and 0.045 ps at ss and 0.026 and
       0.069 ps at ff as its step is halved from 8 to 1 ps (by hand, schematic,
       ``doc/notes/loop-lock-point-step.md``). The settling run takes the same tolerance and an 8 ps largest
       step, and settles at +1.94, +0.60 and +3.94 ps at tt, ss and ff (by hand, schematic), against the
       lock-point bench's +1.83, +0.33 and +4.54 ps. The ten cycles keep the default tolerance, since they
       read no charge balance and took 2.3 times as long with it (``cycles-tolerance``). ``make
       model-transistors`` on the rule locks at +2.739 ps, 0.80 ps late of the settling run in the
       sign-off of commit 89ee1df, inside the two-run form's 2 ps (by hand, schematic, 12,423 CPU seconds).
       The loop bench now takes its static phase error from the lock-point deck itself, at the settling
       run's final level and its 8 ps step, with the errors bracketing the point: +1.83, +0.83 and +4.64 ps
       at tt, ss and ff in the sign-off of commit 56bdb67.
   * - 43
     - The logic synthesises to 5263 cells and 631 flip-flops, with a 32-bit restoring divider, an 11 × 8
       multiplier, a 16-bit interpolation divider, a one-cycle drift update of all seven entries and a
       tied reset pin on every flop, so the detailed router takes 49.6 CPU minutes and the flow stays out
       of the sign-off.
     - high
     - One sequential arithmetic unit, the table behind one indexed port, one window counter, one timer,
       no reset on datapath registers.
     - Done: ``rtl/arithmetic.sv``, the table behind one entry port, ``rtl/window_counter.sv`` for search,
       gain and lock, one timer, and no reset on datapath registers (``doc/design/logic.md``); every case of
       the logic bench keeps its checks and passes. In the sign-off of commit 9fdc26b the flow bench printed
       3938 cells, 484 flip-flops and 505.88 µm² after synthesis, above the aim of about 2500 cells for the
       reasons in ``doc/design/flow.md``, and took 34.96 CPU minutes on two threads, over the plan's 20
       (``doc/notes/flow-route-time.md``); the five flow rows are met in the sign-off. With a site of
       padding either side of every cell, which takes each router's pin access from 3.5 CPU minutes to
       about half a minute, and the flops without a reset on ``DFFHQNx1``, the flow took 27.0 CPU minutes
       by hand (4087 cells, 498.9 µm²), inside the 30 asked of the lean logic.
   * - 44
     - The logic's clock runs in standby, 280.8 µW of the routed logic beside 65.3 µW of analog blocks,
       346 µW against the plan's 300 µW.
     - medium
     - The kit's ICG through the platform's wrapper ahead of every flop that standby does not need, its
       ``CLK`` to ``GCLK`` arc disabled in the standby power session.
     - Done: ``rtl/clock_gate.sv`` through the wrapper with SE at 0 and ENA from the sequencer's
       ``awake`` register, a latch model for Icarus and Verilator; the logic bench and the reset test pass on
       the latch model. The flow bench's standby power is 109.20 µW with one gate (sign-off of commit
       9fdc26b, flow), so the IP draws 174.5 µW in standby with the analog blocks' 65.3 µW. The gated
       subtree's clock arrival lies within 1 ps of the free-running one's (``doc/design/flow.md``).
   * - 45
     - The layout fault fails every counter path in any timing run, yet its catch reruns the whole route,
       57.8 CPU minutes.
     - medium
     - The flow bench times the synthesised netlist at the slow Liberty first and stops before placement
       where a clock's own register paths already miss their period.
     - Done: in the sign-off's fault check the fault's copy stopped after synthesis with
       ``setup_slack_slow_ps`` of −494.20 in 0.63 CPU minutes, and ``logic_setup_slow`` failed, so the
       fault is caught (``.ci/run`` on a clean clone of commit 9fdc26b).
   * - 46
     - ``PRESET`` maps STATUS to 3 whatever ``calibrating`` is, so a poll for the calibration's end leaves
       at N = 6 and reads ratios 7 to 12 from the old table.
     - medium
     - STATUS stays 2 through the calibration's presets.
     - Fixed: STATUS reads 2 from the cycle a calibration is owed until its last entry is written
       (``rtl/sequencer.sv``). The logic bench's calibration cases poll from reset (in every cycle at tt,
       every 100 cycles at ss and ff) and ``status_poll_from_command`` from a start-calibration write (in
       every cycle and every 100 cycles), and pass: the first read that is not 2 comes after all seven
       entries are written (``make logic-bench``, model, ``doc/design/logic.md``).
   * - 47
     - The mismatch row and the standby capture and order rows are held at tt alone, where the loop's
       nominal offset is smallest; at ff the same seeds read 19.98 ps against 20.
     - high
     - The seeded copies run at every corner of the loop bench; the capture and order rows are held at
       every corner, with the comparator's ff stop cured at its cause.
     - Partly done: the loop bench runs the seeded copies at every corner on that corner's lock point,
       and the row is held at every corner. At ff it read 22.08 ps because the pump's trim loop ran out of
       its range at some seeds; with the fixed diode current on the sink line and a sixteen-unit replica
       (``doc/notes/cp-ff-matching.md``) the sign-off of commit 56bdb67 gives 11.70, 12.26 and 14.09 ps at
       tt, ss and ff. The capture and order rows are held at tt, ss and ff on the sequence that the plant
       gives at tt (``standby-corners``), and the comparator's ff decision run is not cured: its 0.46 V deck
       fails in its operating point (``cmp-ff-decisions``).
   * - 48
     - No point of the sign-off prints ``wake_relock_ns``, and no wake run reaches the release.
     - high
     - The model's wake at every point of the row from short benches of its own; the whole-IP wake through
       the release as a make target at one cold and one hot point.
     - Partly done: the model bench builds the wake at every temperature end from three short runs
       (held nodes and preset at each supply, start-up at the nominal) and prints ``wake_relock_ns`` at all
       six points, 376 to 656 ns in the sign-off of commit 56bdb67, set by a ratio written in standby after
       a table of the other end (``coctile:spec:wake_relock``); the runs cost 2.8 to 6.6 CPU minutes a point
       (2.0 to 2.5 in the sign-off of commit fc02766). The whole-IP wake through the release is not built
       (``wake-release``).
   * - 49
     - The sign-off takes 40 minutes on 8 cores and about 231 CPU minutes without the flow and the wake.
     - high
     - The paced step of case 42 between events, and the whole sign-off with the flow and the wake inside
       200 CPU minutes.
     - Not met: the settling run now ends 35 cycles after the model's lock time with the settled value
       from the detector and pump's lock point, which took the loop points from 32 to 42 CPU minutes to 18
       to 34, but the wake's short runs add about 29 CPU minutes and the pump fault's loop bench stays
       long; the sign-off of commit fc02766 took 78.5 minutes on two cores (README's CPU table).
   * - 50
     - The limits held the loop's dynamics at each corner's own temperature, so the hop at ss −40 °C was
       printed and not held, and the model bench ran two points twice.
     - medium
     - The limits hold bandwidth, phase margin and hop relock at both temperature ends of every corner
       and at tt 25 °C, and the jitter at ss 125 °C under the same key.
     - Fixed in the locked limits, which the project copied: the model bench runs at seven points, none
       twice (the sign-off's own log, README).
   * - 51
     - The datasheet gives the analog blocks' power alone and no pin timing, while the flow's constraints
       assume the APB inputs within 1600 ps of ``ref`` and the logic samples on the falling edge.
     - medium
     - The IP's power in lock and in standby includes the routed logic's, and the datasheet has a pin
       timing table with the reference's duty-cycle requirement.
     - Done: the datasheet gives the IP's power with the routed logic, 1.10 mW in lock at 3.0 GHz
       (0.7225 mW of analog blocks, schematic, and 0.376 mW of logic, flow) and 174.5 µW in standby, and a
       pin timing table with a duty cycle of 30 to 70% for ``ref`` from the falling-edge paths' 823 ps of
       slack (``doc/datasheet.md``).
   * - 52
     - The records quote stale figures, and plan parts not yet built have no open item.
     - medium
     - Restate every figure from the present sign-off or label its run and commit; an open item for each
       planned part not yet built.
     - Partly done: ``signoff/pending`` holds ``cell-lockdet``, ``logic-phase-lock`` and
       ``logic-drift-registers``; the records touched by the lean logic and the flow are restated from
       their runs. The spur and standby records are restated from the sign-off of commit 18174c3, the
       loop record's DAC sentence follows the DAC's idle park, and the datasheet's open items give the
       ``locked`` latency after a hop and a wake (``logic-phase-lock``).
   * - 53
     - A hop request finds the shared arithmetic unit busy with a drift walk for up to 36 cycles, 124 to
       268 ns before the preset.
     - high
     - A hop or standby request has its target entry computed first, and the model's latency is the logic
       bench's worst.
     - Done: the drift walk computes each moved entry afresh on the arithmetic unit, 15 cycles an entry,
       the requested entry first. ``hop_in_every_slot_cycle`` registers a hop at each of 64 consecutive
       cycles of a slot: the preset starts 4 cycles after the write, and 5 where the write meets the end of
       a capture; a hop whose target still owes its walk after a move of the reading waits up to 21
       cycles, which the model's hop takes (``coctile.loopmodel.REQUEST_CYCLES``), and standby entry
       finishes every owed walk, so a wake presets 3 cycles after its request (``hop_chain``,
       ``doc/notes/logic-wake-owed-walk.md``; ``make logic-bench``, model).
   * - 54
     - PWL breakpoints cannot follow the feedback edge and cost more points than they save.
     - high
     - The convergence rule halves the step over the pull-in and the settled stretch alike.
     - Done with case 42: no breakpoints pace the step; the charge tolerance lets the truncation-error
       control do it where the detector acts, over the pull-in and the settled stretch alike, and the
       settling run at 8 ps takes about as many points as at 4 ps with the default tolerance.
   * - 55
     - Start-up benches give the model start-up times but no release state.
     - high
     - One short run of the DAC, preset buffer, filter, pump and regulator input to the release gives the
       model its release state.
     - Done: ``benches/wake_preset.sp`` runs the DAC, preset buffer, filter, pump and regulator input
       from the held level to the logic's release edge at each supply, and the model takes its release
       state from it at every temperature end (``doc/design/wake.md``).
   * - 56
     - The plan's CPU table summed to 214 minutes, over its own 200.
     - medium
     - Lines restated to about 185 in all.
     - In the plan; the present sign-off's figures are in the README's CPU table, 136.0 CPU minutes of
       points and 14.3 of faults in the sign-off of commit fc02766.
   * - 57
     - Holding the loop's dynamics at both temperature ends dropped the typical corner's own 25 °C.
     - medium
     - Typical copies of the bandwidth, margin and hop rows at tt 25 °C.
     - Fixed in the locked limits: the model bench runs at tt 25 °C beside the six temperature-end points
       (README).
   * - 58
     - After reset STATUS reads 1 for 16 edges, and after a start-calibration write 5 while a capture
       finishes, so a poll until the state leaves 2 ends at its first read.
     - medium
     - STATUS reads the calibration's state from the cycle the request is registered until the table is
       written.
     - Fixed, with case 46: the calibration cases from reset and ``status_poll_from_command`` (the command
       written during a slot's capture) pass at both poll intervals (``make logic-bench``, model).
   * - 59
     - A STATUS read in the cycle after a hop write returns state 5 with ``locked`` high, and ``locked``
       falls three edges later.
     - high
     - ``locked`` and STATUS leave the locked state in the cycle the hop request is registered.
     - Fixed: both follow the request in the same cycle (``rtl/sequencer.sv``).
       ``status_after_hop_write`` reads STATUS and ``locked`` in every cycle from the cycle after the
       write, and every 100 cycles, and passes; its first run found ``locked`` high for one cycle after
       the hop was taken, fixed as ``doc/notes/logic-locked-after-hop.md`` says (``make logic-bench``,
       model).
   * - 60
     - The analog top joining the blocks and the logic has no netlist, so the IP's wiring exists only
       inside the benches.
     - medium
     - One top subcircuit with the IP's pins, included by the ten-cycle, whole-loop, standby and wake
       decks.
     - Partly done: ``blocks/coctile.sp`` joins the nine blocks with the IP's pins and the logic's ports;
       the ten cycles and the whole loop run it, and the datasheet's pin tables come from it. The standby
       and wake decks still wire the blocks, since they run the ring as its rail current or leave blocks
       out (``cell-top``).

Fifth review
------------

After the lean logic, the converged lock point, the wake's short runs, the pump's sixteen-unit replica and
the analog top had landed, the changed circuits and benches, the logic, the records and the sign-off's CPU
were read again. The cases below are those of the static phase error, the model's agreement, the top's
wire, the sign-off's run time and the wake's supply move and pump; cases 65 to 71, 73, 78 and 79, of the
hop's acceptance, STATUS, ``locked`` and the gated table, are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 61
     - The static phase error row takes the lock-point bench's balance with VCTRL on an ideal source and
       the detector and pump alone, so a charge that enters the filter from anything else moves the loop
       and not the figure: with 50 nA planted from VCTRL to ground, the loop bench at tt printed 1.837 ps
       against 1.829 ps without it.
     - high
     - The lock-point deck holds ``vc1`` alone and carries R1, C2, the DAC, the comparator's input and
       the regulator with its load, and balances the holding source's mean current; an agreement run of
       the settling deck from the lock point's state stands beside it.
     - Done in the loop bench (``benches/lock_point.sp``, ``benches.settling.hold``) and in the sign-off of
       commit 7ab5ea4 (``taskset -c 0,1 /usr/bin/time bash .ci/run`` on a clean clone, schematic): at tt the
       lock point is +2.833 ps and the agreement run settles at +1.917 ps, and the row takes +2.833 ps; at ss
       the lock point is +1.299 ps and the agreement run settles at +3.326 ps, 2.03 ps from it, which the row
       takes; at ff the lock point is +5.123 ps and the agreement run settles at +0.593 ps, 4.53 ps from it,
       and the row takes +5.123 ps; both gaps over 2 ps are printed as findings (``static-agreement-gap``).
       With 50 nA planted from VCTRL to ground in a copy, ``make lock-leak``'s two loop-bench runs at tt by
       hand moved the row's figure by +10.96 ps against 10.96 ps of I·Tref/Icp (``doc/design/settling.md``).
       Tests: ``tests/test_static_phase_error.py``, ``tests/test_lock_point.py``.
   * - 62
     - The loop bench balances the lock point at 8 ps alone, the halving check runs only in the lock-point
       bench's own main, and a delay whose 8 ps run stops is repeated at 4 ps, so one line joins errors
       at two steps.
     - medium
     - Every delay at one step, the delay nearest the point again at half the step, the move printed, no
       figure where it reaches 0.2 ps.
     - Done: both delays at 8 ps, the delay nearest the point again at 4 ps, the move printed
       (``lock_point_halving_move_ps``), 0.041, 0.022 and 0.004 ps at tt, ss and ff in the sign-off of commit
       7ab5ea4, and no figure at 0.2 ps or more. The first build gave 0.358 ps at ff, because the comparator's latch started balanced and
       its fall stopped the 4 ps run, which went again damped; the deck now sets the latch after its operating
       point (``doc/notes/loop-lock-point-latch.md``). A delay that stops still goes again at its own step with
       trap's damping at 0.45. Tests: ``tests/test_lock_point.py`` (the move of one delay, the bracket of the
       target, C2's share of a cycle's charge in both signs, the run's end against the latest delay).
   * - 63
     - The wake's release state takes the ring's share as 0 at every supply, because the start-up runs at
       the nominal supply alone, while the whole wake moved the ring by +0.16% at 1.05 of the supply at ss
       −40 °C, more than the ±0.1% window.
     - high
     - The ring's frequency at the release VCTRL at each wake supply goes into the release state.
     - Done in the model bench: at every temperature end the ring bench's deck (regulator, ring and buffer,
       VCTRL held) runs at the release level at the point's supply and at 0.665 and 0.735 V, and a table
       captured at one supply and woken at another runs with every band moved by their ratio
       (``benches.model.ring_frequency``, ``releases``). By hand at commit d06149a (model from schematic
       runs) the move from 0.665 to 0.735 V is −0.220% at tt −40 °C, +0.054% at tt 125 °C, +0.007% at ss
       −40 °C, +0.059% at ss 125 °C, −0.112% at ff −40 °C and −0.033% at ff 125 °C, and the worst wake with
       it is 272 ns at tt −40 °C (``doc/design/model.md``). At ss −40 °C the regulator and ring move by
       0.007%, so the whole wake's +0.16% came from its held level and bias in the standby that turned the
       pump off. Tests: ``tests/test_model_bench.py`` (the move both ways, a pair without its runs fails).
   * - 64
     - The analog top carries no wire load on the 14 nets between its blocks.
     - medium
     - 0.15 fF on every net between blocks in the top.
     - Done for the top: ``{cwire}`` on the 14 nets, and ``tests/test_loop_bench.py`` works out the nets
       between blocks from ``blocks/coctile.sp`` and fails where one has no wire. The ten cycles' figures
       come from the top in the sign-off (README). The standby and wake decks still wire the blocks
       themselves (``cell-top``).
   * - 72
     - The 32-cycle wake at ss 125 °C brings the pump's dump node within 5 mV of VCTRL at 121.7 to
       130.1 ns, against the release at 132 ns, and +4.17 mV at the release at 0.95 of the supply.
     - medium
     - The model bench prints and holds the dump node's time and offset at the release at every wake point.
     - Done: the pump now stays on through standby with the detector in reset, its dump follower holding
       the dump node, and the model bench prints ``wake_dump_ns`` and ``wake_dump_offset_mv`` over every
       preset run, which the configuration's row ``wake_pump_start`` holds within 5 mV at every wake point.
       By hand at commit d06149a (schematic short runs) the offset at the release is 0.01 to 3.08 mV, the
       largest from a preset from code 58 at ss −40 °C, where the dump node is within 5 mV 61.1 ns after
       the regulator's enable, against the release at 68 ns; at an unchanged ratio it never leaves its 5 mV
       (``doc/design/wake.md``). Tests: ``tests/test_model_bench.py`` (the largest offset of every run in
       both orders, a missed time).
   * - 74
     - A run's printed CPU is the children's usage of the bench's process, which takes in every other run
       that ends meanwhile.
     - medium
     - Each run's CPU from its own process's accounting, the bench's total their sum.
     - Done: ``coctile.ngspice`` reaps every run with ``os.wait4`` on its pid into one ledger, and every
       bench prints its runs' sum plus its own Python; the spur, mismatch and ring benches' totals matched
       ``/usr/bin/time`` within 0.5 s by hand (``doc/notes/measure-run-cpu.md``). Tests:
       ``tests/test_ngspice_cpu.py`` (a known busy loop, two runs in two threads in both orders, a failed
       run). ngspice's printed analysis time is a run's wall time, not its CPU.
   * - 75
     - The pump-steering fault took 47.4 CPU minutes, its loop never locking, and the faults run after
       the points.
     - high
     - The fault aimed at the shortest bench whose row the slip moves; a stopped run repeated with damping
       rather than from zero at half the step.
     - Done for the fault: the model bench takes the loop's gain from the pump's weaker side and prints a
       bandwidth of zero for a side without current, so ``lock-pump-steering`` is held to
       ``bandwidth_min_typical`` at tt 25 °C, caught in the sign-offs of commits 792cb60 and 7ab5ea4 with
       ``bw_min_mhz`` = 0.000 in 1.33 and 1.47 CPU minutes. ``make lock-fault`` keeps the closed loop's own catch by hand. For the
       settling run at ff: its 8 ps stop on the sign-off's time points is a NaN at every node from an
       accepted state, at any step, while each transistor alone gives numbers there, and damping, gear,
       edge loads and the phase on 1 pF did not cure it, so ff runs at 7 ps from the start, the largest step
       between 4 and 8 ps that ran through and whose halving moved the agreement run's settled value by
       0.191 ps, and a run that stops all the same goes again damped at its own step, never from zero at half
       of it; in the sign-off of commit fc02766 the ff run took 414.5 CPU seconds for 87,323 points at 7 ps
       without a stop (694.0 s and 115,411 points at 4 ps at commit 7ab5ea4). The wake's preset, which went
       again from zero at 100 ps, now repeats once at its own 200 ps step with damping and a tighter
       truncation tolerance (``doc/notes/loop-settling-ff-stop.md``, ``doc/notes/wake-short-runs.md``).
   * - 76
     - ngspice runs Sparse 1.3 unless told; KLU saved 8% on the ten cycles.
     - low
     - KLU on the transient decks where it gives the same figures, never on ``.noise``.
     - Done: the ring, spur, mismatch and standby-entry decks run on KLU; the settling run (phase errors
       moved by 0.39 ps) and the wake's start-up (its frequency slope moved by 9%) keep Sparse
       (``doc/notes/ngspice-klu.md``, ``tests/test_klu.py``).
   * - 77
     - The settling run ends with the R1·C1 tail still in it, so a 2 ps agreement of its end value with the
       lock point cannot be had at the line's cost, and reporting the lock point lets a loop sign off up to
       2 ps under its own offset.
     - high
     - An agreement run of the settling deck from the lock point's own state for about 60 ns, its drift
       extrapolated with the model's slow pole; the row takes the larger of the two in magnitude; a 50 nA
       leak, about 11 ps.
     - Done in the loop bench, by hand: the agreement run (``benches.settling.static_error``) runs 15
       reference cycles of the settling deck from the lock point's VCTRL, ``vc1`` and VREG, its phase placed
       from the settling run's first error, and extrapolates its final drift with the model's slowest
       closed-loop pole (``coctile.loopmodel.slow_time_constant``, 39.82 ns at ff); the row takes the larger
       in magnitude and the bench prints the gap, a gap over 2 ps as a finding (+2.027 ps at ss and −4.605 ps
       at ff in the sign-off of commit fc02766). There the lock point and the agreement run cost 4.6 CPU
       minutes at tt (192.5 and 82.9 CPU seconds), 4.8 (207.0 and 80.3) at ss and 4.6 (194.5 and 83.2, the
       agreement run at ff's 7 ps) at ff, over the plan's 1 (``loop-budget``). ``make lock-leak``'s two runs
       by hand moved the row by +10.96 ps against 10.96 ps of I·Tref/Icp. Tests:
       ``tests/test_static_phase_error.py`` (the poles of a known loop, the extrapolation of a known tail,
       the larger of two in either order, the leak's move and its missing figures).
   * - 80
     - The CPU table's lines summed to 204 against the plan's own 200, under what the runs need.
     - high
     - Lines restated from the runs with each cut named; the binding measure is the whole ``.ci/run`` on
       two cores of an idle machine inside 110 minutes.
     - Done: ``taskset -c 0,1 /usr/bin/time bash .ci/run`` on a clean clone of commit fc02766 took 78.5
       minutes and 152.0 CPU minutes (user 9049.9 s, system 67.4 s), the points' lines 136.0 and the
       faults' 14.3, after 119.6 and 116.9 minutes at commits 792cb60 and 7ab5ea4. The cuts: the ring and
       spur decks on the divider's clock-pin charge in place of the held divider
       (``doc/notes/ring-divider-load.md``), ff's settling and agreement runs at 7 ps, the wake's preset
       repeated at its own step, and the flow's M2 share for the guides on one thread (README's CPU
       table). The loop points, 19.5 to 22.2 CPU minutes against 19, stay open (``loop-budget``).
   * - 81
     - The wake's ring run with the rail held leaves out the regulator's supply rejection, and the supply
       moved 5% about the corner's own puts ss at 0.632 V, outside the specification, while capture at
       0.665 V and wake at 0.735 V is run nowhere.
     - high
     - The regulator and the ring with VCTRL held at each wake supply; capture and wake supplies at the ends
       of the specification's range.
     - Done: the wake's short runs go at the point's own supply and at 0.665 and 0.735 V, and the model
       wakes every case captured at either end and woken at either end, beside the point's own supply at
       both, with the ring's move from the regulator and ring at each supply (case 63). The whole wake on
       transistors through the release (``make wake-through``, commit be674a4, schematic) at ss −40 °C and
       ss 125 °C starts its first cycle −1.68 and −1.00% off against the model's −1.25 and −0.52% from the
       same release state, and from the same first error overshoots to +0.229 and +0.160% against the
       model's +0.155 and +0.100%, since its first feedback edge comes later; at ss −40 °C it is still
       0.157% fast 20 cycles after the release (``wake-through-gap``, ``doc/design/wake.md``).
   * - 82
     - ``model_agreement`` is met only on an unconverged run of the ten cycles, whose model starts at
       exactly 3.0 GHz while the ring in the top runs 0.26% fast.
     - high
     - The model started from the ring's own frequency at the release; the ten cycles on a step setting
       that halving shows converged.
     - Partly done: the model of the ten cycles starts from the ring's own frequency before the release
       (``coctile.loopmodel.started_at``), which at tt gave gaps of 2.29 to 2.60% on 1e-17 and 1e-18 C by
       hand; no step setting tried meets the halving rule (8 to 4 ps moved the errors by up to 6.74 ps,
       and 4 to 2 ps on the default tolerance by up to 12.14 ps, the ring 0.054% faster at 2 ps), a
       converged step would cost about 70 CPU minutes a corner, so the sign-off keeps the default
       tolerance (``cycles-tolerance``, ``doc/notes/loop-cycles-step-rule.md``).

Sixth review
------------

After the sign-off that two cores finish, the lock-point deck, the agreement run and the top's wire had
landed, the design was read again, and the plan's change for its drift correction by one more reviewer
with a NumPy run of the rule. The cases below are those of the drift correction; cases 83 to 88, 90 and 93
to 95, of the pump's no-gain figures, the leak checks, the agreement run's start, the layout fault, the
records generated from one sign-off, the ring deck's wire and the run-time accounting, are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 89
     - Drift shares per band and code from the ring bench at both temperature ends preset another process
       several codes off, since the same band and code moves about 15 codes between the ends at tt and 10
       at ss and the bands that serve each ratio differ by process.
     - high
     - The rule chosen from the curves of every corner, each candidate's worst preset error printed; slopes
       that follow the process that the calibration reveals.
     - Done: ``make slope-rule`` prints the candidates' worst preset errors at tt, ss and ff from the ring's
       curves of every band at −40 and 125 °C (and tt 25 °C) and the sensor's readings, schematic
       (``doc/design/drift.md``). One drift added to every entry misses by 12.3 to 16.5 codes, one slope set
       per band and code by 2.8 to 8.1, a set per band and code for each process by 2.8 to 5.3; the chosen
       rule, per ratio on the entry's code, its band (the process that the calibration reveals) and its
       reference reading, second order in the reading's move, by 1.74, 2.17 and 1.90 codes, the SAR's
       truncated capture of the reference and the rounding included. The logic (``rtl/drift_rule.sv``) and the
       model (``coctile/driftrule.py``) use it. The model bench prints the wake's tolerance at every wake
       point, 1.44 to 4.00 codes by hand at commit d06149a, beside the rule's written-ratio error there
       (``doc/design/model.md``).
   * - 91
     - Bases latched at every release carry each preset's error, rounding and dither into every other entry
       and on through later hops, about 20 codes after 1,000 random hops.
     - high
     - Drift referred to the calibration: each entry's reference code and reading, a software write setting
       that entry's reference, every entry computed afresh from its references, a reading that moves only
       when two reads agree.
     - Done: per-entry references, slope and curvature in the logic (``doc/design/logic.md``). Logic bench in
       the sign-off: ``hop_chain``, 1,000 hops with standby entries, wakes at ratios written in standby and
       temperature moves, every preset within the rule's worst error (worst +1.07 codes by hand), and the
       arithmetic against ``coctile.driftrule`` bit for bit; the model bench's chain of 1,000 hops at every
       temperature end in the sign-off (``chain_hop_relock_ns``, ``chain_preset_error_codes``,
       ``doc/design/model.md``).
   * - 92
     - At ss N = 6 moves one code between the ends, so a tile calibrated hot that idles there while cooling
       corrects nothing and presets N = 7 eight codes off.
     - high
     - A temperature reading of its own through the comparator and the SAR in a slot of its own, about
       0.5 mV/K or more.
     - Done: the sensor ``tsense`` (0.53 mV/K, 39.3 codes from −40 to 125 °C at every corner, schematic,
       ``doc/design/tsense.md``) read in every other locked slot. Logic bench in the sign-off:
       ``cold_wake_tt``, ``cold_wake_ss`` and ``cold_wake_ff`` (calibrated at 125 °C, idle at N = 6 while the
       plant cools to −40 °C, N = 12 written in standby, a cold wake within the rule's worst error); the
       model bench's cold wake at the −40 °C point of every corner in the sign-off.
