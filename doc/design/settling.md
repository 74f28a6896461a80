# Two-run form of the closed-loop check

The whole loop on transistors costs about 2.7 CPU seconds per 3.0 GHz output cycle, so a run long enough to settle and show its final mean would take 60 to 110 CPU minutes a corner, over the specification's 30 minutes. The specification's two-run form takes its place, and `benches/settling.py` is the signed-off `loop` bench. It measures the blocks at the corner, runs the settling run and the ten transistor cycles side by side, and compares both with the phase-domain model.

| part | blocks on transistors | behavioural | length | figures |
|---|---|---|---|---|
| block runs | ring, buffer, divider and tile-clock load in the ring bench's `curves()` and on a held rail; the pump; the regulator | none | two levels of each band on the walk, two held-rail runs of 7 ns, two operating points, one ac run | band, Kvco, preset code, pump code, Icp, Hreg, the behavioural fit |
| pump start | the pump | none | one operating point at each run's start level | the pump's state at the release |
| settling run | PFD, pump, filter, regulator | ring, buffer and divider | 9 ns start, then the model's settling time and 30 reference cycles after the release, at most the fixed end of 729 ns | `lock_time_ns`, `static_phase_error_ps` |
| ten cycles | every block | none | 9 ns start and 11 reference cycles | `count_ok`, `correction_sign_ok`, `power_mw` |
| comparison | | the model, `coctile.loopmodel.Loop` | | `model_error_pct` |

## Block runs

The band walk takes the ring bench's `curves()` at VCTRL = 0.36 and 0.42 V from band 1 and moves to the neighbour towards the target until two bands bracket 0.39 V; the band whose 3.0 GHz level lies nearest 0.39 V is taken, with its level and Kvco from the line through its two points. The same band then runs on a held rail: ring, buffer and the running divider with their loads (the tile clock's `BUFx12f_ASAP7_75t_R` and 10 fF of wire), the rail held at 0.36 and 0.42 V through 1 Ω onto the regulator's rail capacitance (145 pF × `cscale`), 3 ns of settling and 4 ns of counting. These runs start without an operating point, with the supplies ramped, because the divider has none at ff, −40 °C. They give the behavioural oscillator's frequency and rail current against VREG (each a line through the two points) and the clk-to-fb delay. The pump's operating point at code 8 gives the unit current, the model's rule (`coctile.loopmodel.pump_code`) gives the code for 7.5 MHz, and the pump at that code gives Icp, its mismatch and `vbn`. The regulator's poles come from its ac run loaded by the ring's fitted rail current (see the design record of the loop).

## Settling run

The settling deck is the loop deck without the DAC and the comparator, with the regulator's load and the oscillator replaced. The supplies, the reference and release through the bench's drivers and the 500 ps step of the reference at the release are those of `benches/loop.py`. The filter starts at the preset code's tap by initial condition, as in the ten cycles, so the release comes on the reference edge at 9 ns instead of after a 60 ns preset through the DAC's buffer. After the preset the DAC and the comparator take part in the loop only as a load on VCTRL, which the ten cycles carry; in the deck they took 58% of the run's time (224 CPU seconds for the first 100 ns with them, 93 without, tt, 4 ps).

| item | element |
|---|---|
| ring load on VREG | B-source current, the fitted rail current in v(vreg) |
| VCO and divider | one phase integrator: a B-source current of the fitted frequency / N into 1 F, so the node counts feedback cycles and nothing toggles at 3 GHz; it counts only while `rst` is low |
| first feedback edge | N output cycles after edge 0 plus the measured clk-to-fb delay; edge 0 is placed half an output cycle after `rst` falls, the mean of its random phase |
| `fb` drive | tanh of the counted phase through 1 kΩ and 10 fF and the bench's driver, 25 ps of drive delay taken off the modelled delay (an estimate, not measured) |
| start | VCTRL, `vc1` and VREG at the tap of the preset code, every node of the pump, `ibias` and `vbn` at the pump's operating point there, and the regulator's tail bias at its `vbn`, by initial condition |
| bias | 10 µA into `ibias` through 10 MΩ with 100 fF (`benches/bias_source.sp`), as in every deck of the bench |
| integration | trap, 4 ps largest step |

Every longer step stopped with a time step too small at a detector event (see the design note on the settling run's step). The run ends by a stated rule. The model, with this bench's parameters and the settling run's expected first error, gives the time after which its error stays within 2 ps of its final value, and the run goes on from there for the 20 reference cycles of the final mean and 10 more, at most to the fixed end. The fixed end is 600 ns after the release, the lock rows' limit, and the same 30 cycles after that, 729 ns in all. Lock time is measured from the release edge by `coctile.measure.lock_bound` at the PFD's `ref` and `fb` pins, and the static phase error is the signed mean of the last 20 reference cycles, positive when the feedback edge is late. The slope of the error over the final stretch is printed as `settling_final_drift_ps_per_cycle`.

A loop that does not lock gives failing figures rather than stopping the bench:

| case | what the bench does |
|---|---|
| the run has not held lock over its final 20 cycles at its planned end | it runs again to the fixed end (`settling_repeated_to_ns`) |
| it has not held lock by the fixed end | `settling_locked = 0`; `lock_time_ns` is the time from the release to the first of the final 20 cycles, 640.5 ns at the fixed end, the earliest lock time that the run leaves open, which fails the 600 ns rows; no static phase error, drift or model gap is printed, so those rows have no figure |
| a side of the pump gives no current in the block runs (`pump_live = 0`) | the calibration's rule has nothing to pick a code from, so the loop is released at the trial code 8; the model, which needs both currents, is not built, and the settling run goes straight to the fixed end |
| a reference edge of the ten cycles has no feedback edge within half a period | it has no phase error (`cycles_unmatched` counts them) and `correction_sign_ok` is 0 |

## Pump start

Both runs start the pump from its operating point rather than from 0 V, so that the release sees a settled pump, as after a hop (see the design note on the pump's start). Before the two runs the bench writes an `.op` of the pump alone (`benches/loop_pump_start.sp`) at the bench's pump code, its switches at the detector's reset levels and VCTRL held at the run's start level, in the run folder `pump_start/`, and the run's deck sets every circuit node of the pump, `ibias` and `vbn` from it. Each run prints the dump node less VCTRL at the release (`settling_dump_offset_at_release_mv`, `cycles_dump_offset_at_release_mv`), and the bench prints the larger magnitude of the two as `dump_offset_at_release_mv`, which the configuration's row `pump_start` holds to 5 mV; a run that misses is named with its figure. As with the count and the sign, a miss fails the row while the bench goes on to print the loop's figures, so that a pump fault still fails the lock rows.

The bench exits non-zero only when a simulation fails or its data cannot be read. The ten cycles' count and sign are held by the configuration's own rows `cycles_count` (`count_ok` ≥ 1) and `cycles_correction` (`correction_sign_ok` ≥ 1) at every corner, since the bench no longer fails on them.

## Ten cycles on transistors

Every block is its transistor subcircuit, in the loop bench's deck. VCTRL, `vc1` and VREG start at the 3.0 GHz level of the band walk, every node of the pump, `ibias` and `vbn` at the pump's operating point at that level, and the regulator's tail bias at its `vbn`, by initial condition, with the DAC's buffer off (see the design note on the short preset). With the pump and the biases started at their level the release can come on the reference edge at 9 ns. The largest step is 4 ps, and 3 ps at ff, where 4 ps stopped after the release on a Newton failure that moves with the time points (see the design note on the ten cycles at ff). Every reference edge after it is 200 ps early, so the first phase error is the release offset plus 200 ps of late feedback.

| figure | measurement |
|---|---|
| count | rising `clkdiv` edges from each feedback edge to the next, at the divider's clock input; each must be exactly 12 |
| phase error | t_fb − t_ref at the PFD's pins for each reference cycle |
| correction | filter charge C1·v(vc1) + C2·v(vctrl) added from a quarter period before to a quarter period after each reference edge; `correction_sign_ok` is 1 when every cycle has its feedback edge within half a period and every cycle whose error lies 5 ps or more from the lock point (the settling run's static phase error, or zero where the settling run has not locked) adds charge of the sign of that distance |
| first edge | the first feedback edge after the release, in output cycles from the release edge at the PFD (`cycles_first_fb_from_release_edge_cycles`); its place is N cycles and the divider delay |
| power | mean current from `vdd`, which includes the 10 µA bias input, times `vdd` over the ten cycles; the bench's drivers and the tile-clock load are on their own supply |

The correction is judged from the lock point because the loop locks with the feedback a few picoseconds early, where the pump's net charge balances the filter's leakage. A cycle that has come back to within a few picoseconds of lock adds charge of the sign of its distance from the lock point, not from zero.

## Comparison with the model

`model_error_pct` is the larger of two gaps. For each run, `coctile.loopmodel.Loop` starts from the same VCTRL and `vc1` with the parameters of this bench's block runs (the band's line against VCTRL, Icp and its mismatch, Hreg's poles, R1, C1 and C2 at the corner), and its release delay is set so that its first comparison sees the run's first error. Both trajectories are taken from their own lock points, the transistors' being the settling run's static phase error and the model's the mean of its own last 20 cycles, and the gap is the largest difference of the two, cycle by cycle, as a share of the first deviation (`coctile.measure.trajectory_gap`).

## Results

All figures are from the schematic: transistor simulation, with the ring, buffer and divider behavioural in the settling run only, and from the model where a row says so. They are the bench's own lines from `signoff sim signoff/coctile.toml loop --corner C` at each corner's own temperature (tt 25 °C, ss 125 °C, ff −40 °C) and with `--at temp=-40` at ss, run one or two points side by side, with the pump started from its operating point and `ibias` fed through 10 MΩ and 100 fF. The committed bench stops in its regulator fit at tt (one pole within 5.011% against its 5% rule) and at ss −40 °C (6.54%), before its two loop runs (see the design note on the regulator fit's margin). The tt column is therefore from the same bench run by hand (`python3 -m benches.settling --corner tt`) on a copy whose regulator ac deck keeps the former ideal 10 µA with 2 fF, where the pole fits within 4.995%, and the ss −40 °C column from a copy whose fit takes the best pole within 10% (`python3 -m benches.settling --corner ss --temp -40`), so its model rows rest on a pole that misses the response by 6.5%. Neither copy is the signed-off bench.

| figure | tt (by hand) | ss | ff | ss −40 °C (by hand) |
|---|---|---|---|---|
| band, DAC code, pump code | 1, 36, 9 | 0, 33, 10 | 2, 29, 9 | 0, 21, 10 |
| Kvco of the band (GHz/V) | 13.94 | 9.82 | 18.29 | 18.85 |
| Icp (µA) and UP−DN mismatch | 17.69, +0.17% | 22.03, +0.50% | 17.59, +0.15% | 11.10, +0.18% |
| regulator pole (MHz) | 468 | 149 | 915 | 473 |
| model bandwidth and phase margin | 8.03 MHz, 65.3° | 8.28 MHz, 62.6° | 8.57 MHz, 63.2° | 8.03 MHz, 65.1° |
| model's lock time and settling time from the settling run's start (ns) | 92, 292 | 56, 252 | 148, 256 | 56, 416 |
| settling run's end (ns) | 421 | 381 | 385 | 545 |
| dump − VCTRL at the release, settling run and ten cycles (mV) | +0.399, +0.337 | +0.032, +0.057 | +0.429, +0.406 | +0.362, +0.367 |
| first error of the settling run (ps) | −287.7 | −259.7 | −257.9 | −271.9 |
| `lock_time_ns` (settling run) | 132.51 | 76.51 | 144.51 | 116.51 |
| `static_phase_error_signed_ps` (settling run) | −8.27 | −9.59 | −7.92 | −11.26 |
| slope of the error over the final 20 cycles (ps a cycle) | +0.056 | +0.130 | −0.017 | +0.023 |
| ten cycles' largest step (ps) | 4 | 4 | 3 | 4 |
| counts in the ten transistor cycles | 12 in every cycle | 12 in every cycle | 12 in every cycle | 12 in every cycle |
| `correction_sign_ok` | 1 | 1 | 1 | 1 |
| `power_mw` (ten transistor cycles) | 0.721 | 0.635 | 0.812 | 0.488 |
| model gap, settling run | 12.31% (cycle 10) | 15.79% (cycle 8) | 6.07% (cycle 9) | 26.34% (cycle 11) |
| model gap, ten cycles | 15.40% (cycle 10) | 3.03% (cycle 11) | 12.88% (cycle 10) | 27.25% (cycle 9) |
| `model_error_pct` | 15.40 | 15.79 | 12.88 | 27.25 |

Every row that the sign-off holds is met at ss and ff. The ff point now reaches its end: its ten cycles at 3 ps count 12 in every cycle and correct with the right sign, and the bench prints every figure there for the first time. At ss −40 °C, where the pump current is lowest (11.10 µA, 37% under tt), the static phase error is the largest, −11.26 ps against −7.9 to −9.6 ps at the other points, as a charge-type offset that grows with the inverse of Icp; the point is not held by the sign-off's rows. Its model gap of 27% lies over the 20% of `model_agreement`, but it is taken with a regulator pole that misses the response by 6.5%, so it is not a figure of the model's agreement until the regulator's fit is built.

Against the sign-off's figures before this start, whose pump started at 0 V but for `vbn` and whose `ibias` had an ideal source with 2 fF (`.ci/run` on a clean clone of commit 3a1eede, with the degenerated pump, the resized divider flip-flops and the comparator's preamplifier, and the same figures in the sign-off of commit c258225), the settled start moved the lock time from 128.51 to 132.51 ns at tt and from 64.51 to 76.51 ns at ss (one and three reference cycles), the static phase error from −8.19 to −8.27 ps at tt and from −8.41 to −9.59 ps at ss, the power from 0.720 and 0.640 mW to 0.721 and 0.635 mW, and `model_error_pct` from 13.27 to 15.40% at tt and from 12.86 to 15.79% at ss; the band, codes, Icp and regulator pole are those of the sign-off within 0.2%. At ff the sign-off had only the settling run's 144.51 ns, the same as now. The sign-off before those changes gave a lock time of 120.51 and 60.51 ns, static phase errors of −7.65 and −5.31 ps, 0.703 and 0.623 mW and model gaps of 16.01 and 12.04% at tt and ss.

With the filter started at its tap, the settling runs now end near their final mean: the error moves by at most 0.13 ps a cycle over the last 20 cycles, where the earlier runs, stopped 30 cycles after the model's lock time, still drifted by 0.2 to 0.35 ps a cycle. The 500 ns run with every block on transistors at tt gave +0.64 ps (`doc/design/loop.md`), 9 ps from the settling run's −8.27 ps, with DAC code 35 where the sign-off's block runs now choose 36. In the sign-off before those changes, at tt the transistors settled more slowly than the model from the settling run's start, without overshoot (−88 ps against the model's −58 ps at cycle 12), and in the ten cycles they cross the lock point about three cycles before the model. Both gaps stay inside the specification's 20%, with the largest at tt.

In the sign-off before those changes, the first feedback edge after a release landed within one output cycle of its place (N output cycles and the divider delay after the release) at tt and ss, set by the ring's phase when `rst` falls (0.58 and 0.17 of a cycle). The behavioural divider places its first edge N output cycles after edge 0, which it puts half an output cycle after `rst` falls. Given the ten-cycle run's own edge 0, that rule places the first edge 331 ps late at tt and 8 ps late at ss, and at the mean phase 303 and 119 ps late: with the retimed release the transistor divider's first edge lies within half a cycle of N cycles after the release itself, so the rule is about one output cycle late when the release falls late in a cycle. The rule was not refitted to the retimed divider; the settling run's first error carries that offset, and the model starts from the same first error.

## Run time

CPU seconds of one ngspice thread each in the sign-off of `.ci/run` on a clean clone of commit c258225, whose loop figures are those of the results table, from the bench's `sim_*` lines (the transient analysis time of each run, which stays its own while the two runs share the machine, and the children's CPU time for the ring bench's runs), with eight points side by side on the machine.

| part | tt | ss | ff | budget |
|---|---|---|---|---|
| band walk (ring bench `curves()`) | 23 | 20 | 62 | 3 min |
| held-rail runs (two, 7 ns at 2 ps) | 83 | 88 | 95 | 2 min |
| pump operating points and regulator ac run | 1 | 1 | 2 | |
| ten cycles (54 ns, 13,700 points) | 603 (10.0 min) | 582 (9.7 min) | 325 until it stopped | 4 min |
| settling run (4 ps largest step) | 589 (9.8 min), 421 ns, 106,555 points | 515 (8.6 min), 381 ns | 520 (8.7 min), 385 ns | 6 min |
| whole bench | 1298 (21.6 min) | 1207 (20.1 min) | 1003 (16.7 min) until the stop | 15 min |

Leaving the DAC and comparator out and starting at the tap took the settling run from 26 CPU minutes at tt to 10, and the bench from 42 to 23. Run at tt by `signoff sim` beside one other loop bench, the same bench took 14.1 CPU minutes (ten cycles 398 s, settling run 359 s), so the sign-off's load, with more ngspice processes than cores at times, adds about 50%. Its wall time is the block runs plus the longer of the two side-by-side runs, about 12 minutes. The ten cycles cost 45 ms a time point and the settling run 6 ms; neither fits its budget while the step stays at 4 ps (see the design note on the settling run's step).

The runs of the results table, one or two points side by side, gave these CPU seconds of analysis (the `sim_*_analysis_s` lines) and CPU minutes of the whole bench (the shell's user time of its process and its children). The pump's two operating points take 0.1 to 0.2 s each.

| part | tt (by hand) | ss | ff | ss −40 °C (by hand) |
|---|---|---|---|---|
| ten cycles | 401, 13,711 points | 427, 13,710 points | 555 at 3 ps, 18,198 points | 434, 13,708 points |
| settling run | 346, 421 ns, 106,555 points | 339, 381 ns, 96,439 points | 335, 385 ns, 97,447 points | 474, 545 ns, 137,927 points |
| whole bench | 12.4 min | 13.8 min | 16.5 min | 15.4 min |

Run again after the row `pump_start` was added (commit 1950161 at ff, 40735be at ss, which only reads the figure as printed), the same command gave the same figures at ss and ff and met `pump_start` with 0.057 and 0.429 mV, with the ten cycles at 329 s at ss and 521 s at ff and the whole bench at 11.5 and 16.8 CPU minutes. The ff point's 3 ps step costs its ten cycles a third more time points than 4 ps, about 2.3 CPU minutes at the 31 ms a point of the ss run. The committed bench stopped in its regulator fit after 1.3 CPU minutes at tt and 1.7 at ss −40 °C.

## Fault aimed at lock_typical

`tests/faults/lock_pump_steering.patch` swaps the gates of the pump's UP steering pair in `cp_bit`, a polarity slip between `up` and `upb`. Each unit's source then flows into the dump node while UP is high and into VCTRL while it is low, so the loop pumps VCTRL up between detector pulses. The bench meets it at its first pump operating point: with UP held high and DN low the patched pump gives −0.00 µA into VCTRL, and with DN held high the sink and the source that now flows into VCTRL leave −0.03 µA, so `pump_live` is 0, the loop is released at the trial code 8 and the settling run goes to the fixed end. It does not lock: its feedback runs fast and slips cycles, so `lock_time_ns` is 640.51 (`settling_locked = 0`), which misses `lock_typical`. The ten cycles count 12 output cycles in each feedback cycle, but their phase error runs from −321 ps to −1491 ps and wraps, one reference edge has no feedback edge within half a period, and `correction_sign_ok` is 0. No static phase error or model gap is printed. These are the figures of `signoff sim signoff/coctile.toml loop --corner tt` on a patched copy of this configuration (schematic): 1.5 CPU minutes of block runs, 7.1 for the ten cycles and 10.1 for the settling run to 729 ns (184,479 points), side by side, about 12 minutes of wall time. `make lock-fault` runs the same bench on a patched copy under `build/`. The sign-off runs it as the fault `lock-pump-steering` against `lock_typical`.

With the pump started from its operating point the patched pump sources into VCTRL from the start, while the detector is in reset, so VCTRL rises through R1 and C2 faster than the dump follower follows it: at the release the dump node lies 14.96 mV under VCTRL in the settling run and 15.02 mV in the ten cycles, and `dump_offset_at_release_mv` = 15.023 fails `pump_start` besides `lock_time_ns` = 640.51, which fails `lock_typical`; `correction_sign_ok` is 0 and `count_ok` 1. These are the figures of `python3 -m benches.settling --corner tt` on a patched copy whose regulator ac deck keeps the former ideal 10 µA with 2 fF (schematic, 18.8 CPU minutes: ten cycles 393 s, settling run to 729 ns 636 s), since the committed bench stops at tt in its regulator fit before its loop runs. While it does, the sign-off cannot see the fault fail `lock_typical`.

## Not run

- The committed bench gives no figure at tt or at ss −40 °C, where it stops in its regulator fit; the figures of those points are from the copies run by hand that the results name.
- The sign-off (`signoff run`) was not run with the pump's start, the real `ibias` source or the 3 ps step at ff; the figures are from `signoff sim` one point at a time.
- No run of the static phase error to full convergence beyond the stop rule; the 500 ns whole-loop run at tt is the only longer run.
- The behavioural divider's first-edge rule was not refitted to the divider's retimed release.
- The 25 ps drive delay of the behavioural `fb` is an estimate and was not measured.
