Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. The table keeps each finding with its failing case, severity, the fix taken
into the architecture, and the test or run that covers it, or the part that the check still waits for.
Where a run exists, its result is recorded in the block's design record under ``doc/design/``.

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
       1.06 to 1.17 mV (schematic, ``doc/design/dac.md``). The 42 ordered hops wait for the phase-domain
       model (``model-phase-domain``).
   * - 2
     - At the passive-spread corners the phase margin fell to 46 to 49° and the bandwidth to 4.8 MHz,
       since the pump code absorbed Kvco but not R1's spread.
     - high
     - Loop-gain calibration of Icp·R1 and Kvco, 5-bit pump of 2 µA, R1·C1 = 110 ns, C2 = C1/40,
       7.5 MHz target.
     - ``coctile/loopcalc.py`` and its tests compute the margin on the open loop: with the ring's
       measured 13.8 GHz/V at tt the pump code 8 gives 7.22 MHz and 61.2° (model of the open loop).
       ``make bench-cp`` gives Icp at every code and corner (schematic). The ``model`` bench rows wait
       for the model.
   * - 3
     - With no reset on the PFD and divider, a wake or hop released the loop at an arbitrary phase and
       needed 212 to 310 ns to come within 0.1%; holding the pump by ``cp en`` also stopped the ring.
     - high
     - ``pfd`` and ``div`` have ``rst`` and are released together on one reference edge; ``cp en`` goes
       low only in standby.
     - ``make review-release``: ten reference cycles on transistors after a synchronous release at tt;
       the first PFD pulse is 292.5 ps, under one output cycle of 333.3 ps (schematic).
       ``make bench-div``: the first feedback edge follows exactly N clock edges after the release.
       The wake row and the logic's ordering checks wait for the model and the logic.
   * - 4
     - With a 0.30 to 0.50 V window the regulator's tail left saturation at ff, −40 °C, and the pass
       device had at most 0.12 to 0.24 V of source-gate voltage at ss, 125 °C.
     - medium
     - Window 0.32 to 0.46 V, aim window 0.35 to 0.43 V, LVT pair and tail, SLVT mirror and pass device.
     - ``make review-reg``: the window sweep at ff −40 °C and ss 125 °C with the N = 6 and N = 12 ring
       loads. The tail keeps 105 mV at ff −40 °C with VCTRL at 0.32 V, the pass device needs at most
       224 mV of source-gate voltage at ss 125 °C, and VREG tracks within 4.6 mV (schematic).
       ``make bench-cp``: every pump current stays within 2% of its mid-window value at every corner.
   * - 5
     - The random-jitter allocation did not close: R1's noise alone gave 2.07 ps at ss.
     - medium
     - R1 of 2.5 kΩ with a 1.8 ps line, regulator raised to 0.3 mW with 2.1 ps, thermal total 3.2 ps.
     - Waits for the impulse-sensitivity and noise benches and the model (``bench-isf-noise``,
       ``model-phase-domain``).
   * - 6
     - Loss of lock needed two slips in a 32-cycle window and a one-count threshold false-triggered;
       nothing watched VCTRL drift.
     - medium
     - Counts sampled on the falling reference edge, loss of lock on the first bad window, drift
       watched against DAC codes 6 and 58, detection masked after a hop or wake.
     - Waits for the control logic and its bench (``logic-control``).
   * - 7
     - A handshake on the divided clock hung when that clock stopped, and divided-domain flops could
       stay unknown through reset.
     - medium
     - An 8-bit Gray counter with asynchronous reset, sampled by two flip-flops; fewer than 8 counts
       in a window is a stopped clock.
     - Waits for the control logic and its bench (``logic-control``).
   * - 8
     - A target midway between two bands at the minimum overlap locked outside the aim window, and one
       failed ratio reset all seven.
     - medium
     - Every target inside some band's aim window at every corner and temperature end; neighbour band
       tried; a failed ratio is marked invalid alone.
     - The ring bench prints ``aim_margin_mv`` at both temperature ends of every corner; the worst is
       11.2 mV, at ff 125 °C (schematic, ``make ring-bench``). The logic cases wait for the logic.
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
