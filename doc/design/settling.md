# Two-run form of the closed-loop check

The whole loop on transistors costs about 2.7 CPU seconds per 3.0 GHz output cycle, so a run long enough to settle and show its final mean would take 60 to 110 CPU minutes a corner, over the specification's 30 minutes. The specification's two-run form takes its place, and `benches/settling.py` is the signed-off `loop` bench. It measures the blocks at the corner, runs the settling run and the ten transistor cycles side by side, and compares both with the phase-domain model.

| part | blocks on transistors | behavioural | length | figures |
|---|---|---|---|---|
| block runs | ring, buffer, divider and tile-clock load in the ring bench's `curves()` and on a held rail; the pump; the regulator | none | two levels of each band on the walk, two held-rail runs of 7 ns, two operating points, one ac run | band, Kvco, preset code, pump code, Icp, Hreg, the behavioural fit |
| pump start | the pump | none | one operating point at each run's start level | the pump's state at the release |
| settling run | PFD, pump, filter, regulator, and the divider's output flip-flop and `fb` driver | ring, buffer and the divider's count | 9 ns start, then until the model passes the settled rule and 30 reference cycles more, at most the fixed end of 729 ns; to the fixed end if the run has not settled by then | `lock_time_ns`, `static_phase_error_ps` |
| ten cycles | every block | none | 9 ns start and 11 reference cycles | `count_ok`, `correction_sign_ok`, `power_mw` |
| comparison | | the model, `coctile.loopmodel.Loop` | | `model_error_pct` |

## Block runs

The band walk takes the ring bench's `curves()` at VCTRL = 0.36 and 0.42 V from band 1 and moves to the neighbour towards the target until two bands bracket 0.39 V; the band whose 3.0 GHz level lies nearest 0.39 V is taken, with its level and Kvco from the line through its two points. The same band then runs on a held rail: ring, buffer and the running divider with their loads (the tile clock's `BUFx12f_ASAP7_75t_R` and 10 fF of wire), the rail held at 0.36 and 0.42 V through 1 Ω onto the regulator's rail capacitance (145 pF × `cscale`), 3 ns of settling and 4 ns of counting. These runs start without an operating point, with the supplies ramped, because the divider has none at ff, −40 °C. They give the behavioural oscillator's frequency and rail current against VREG (each a line through the two points) and the clk-to-fb delay. The pump's operating point at code 8 gives the unit current, the model's rule (`coctile.loopmodel.pump_code`) gives the code for 7.5 MHz, and the pump at that code gives Icp, its mismatch and `vbn`. The regulator's poles come from its ac run loaded by the ring's fitted rail current (see the design record of the loop).

## Settling run

The settling deck is the loop deck without the DAC and the comparator, with the regulator's load and the oscillator replaced. The supplies, the reference and release through the bench's drivers and the 500 ps step of the reference at the release are those of `benches/loop.py`. The filter starts at the preset code's tap by initial condition, as in the ten cycles, so the release comes on the reference edge at 9 ns instead of after a 60 ns preset through the DAC's buffer. After the preset the DAC and the comparator take part in the loop only through the current that they put into VCTRL and `vc1` with the buffer idle and the string on. That current is at most 0.85 nA at every corner and both temperature ends, which moves the static phase error by at most 0.31 ps at 11 µA, under the loop's lowest pump current (`make dac-idle`, `doc/design/dac.md`), so the run leaves them out; a trial run of the deck with them took 2.7 times as long (94.7 against 34.5 CPU seconds for the first 40 ns at tt, 4 ps). The ten cycles carry them.

| item | element |
|---|---|
| ring load on VREG | B-source current, the fitted rail current in v(vreg) |
| VCO and divider's count | one phase integrator: a B-source current of the fitted frequency / N into 1 F, so the node counts feedback cycles and nothing toggles at 3 GHz; it counts only while `rst` is low |
| prescaled clock and terminal count | B-sources of the counted phase: the prescaled clock rises at every sixth of a feedback cycle with a 20 to 80% edge of about 18 ps, as the divider's own in the held-rail runs, and `terminal` is high for the prescaled cycle before each whole count, changing a quarter of a prescaled cycle after its edges |
| `fb` edge | the divider's output flip-flop and `fb` driver (`div_output` in `blocks/div.sp`) on those two, reset from `rst` through two of the divider's inverters, with the ratio latches' nand on `fbb`, into the PFD's `fb` input |
| first feedback edge | N output cycles after `rst` falls plus the divider's delay, the mean over the ring's phase at the release (see the design note on the release phase); the phase starts behind by the clock-to-prescaled delay of the held-rail runs, and the output stage adds its own |
| start | VCTRL, `vc1` and VREG at the tap of the preset code, every node of the pump, `ibias` and `vbn` at the pump's operating point there, and the regulator's tail bias at its `vbn`, by initial condition |
| bias | 10 µA into `ibias` through 10 MΩ with 100 fF (`benches/bias_source.sp`), as in every deck of the bench |
| integration | trap, 4 ps largest step; a run that stops with a time step too small is repeated once at 3 ps (`settling_repeated_with_step_ps`), which the ff run needs (see the design note on the settling run's step) |

Every longer step stopped with a time step too small at a detector event (see the design note on the settling run's step). The held-rail runs read the delay from the clock to the divider's prescaled clock and from there to `fb` (`divider_output_stage_delay_ps`), and the settling run prints its own output stage's delay (`settling_output_stage_delay_ps`), which carries the PFD's load on `fb`: 18.9 ps in the held-rail runs and 21.0 ps in the settling run at tt.

The run is judged settled when the drift of its final 20 reference cycles, the slope of a line through them, times the filter's R1·C1 at the corner over the reference period leaves less than 1 ps of the slow tail to come (`settling_remaining_tail_ps`, `settling_settled`). Its end is planned from the model, with this bench's parameters and the settling run's expected first error: the opening of the first final stretch from which every later one leaves less than 0.25 ps by the same rule, then the 20 reference cycles of the final mean and 10 more, at most to the fixed end. The plan holds a quarter of the limit, because the transistors' tail is slower than the model's: at tt, planned to 0.5 ps, the run ended with 0.039 ps a cycle, 1.08 ps of tail. The fixed end is 600 ns after the release, the lock rows' limit, and the same 30 cycles after that, 729 ns in all. Lock time is measured from the release edge by `coctile.measure.lock_bound` at the PFD's `ref` and `fb` pins, and the static phase error is the signed mean of the last 20 reference cycles of a settled run, positive when the feedback edge is late.

A loop that does not lock gives failing figures rather than stopping the bench:

| case | what the bench does |
|---|---|
| the run has not held lock over its final 20 cycles, or has not settled, at its planned end | it runs again to the fixed end (`settling_repeated_to_ns`) |
| it holds lock at the fixed end but leaves 1 ps or more of tail | `settling_settled = 0` and the reason is printed; the lock time is printed, and no static phase error or model gap, so the static row has no figure |
| it has not held lock by the fixed end | `settling_locked = 0`; `lock_time_ns` is the time from the release to the first of the final 20 cycles, 640.5 ns at the fixed end, the earliest lock time that the run leaves open, which fails the 600 ns rows; no static phase error, drift or model gap is printed, so those rows have no figure |
| a side of the pump gives no current in the block runs (`pump_live = 0`) | the calibration's rule has nothing to pick a code from, so the loop is released at the trial code 8; the model, which needs both currents, is not built, and the settling run goes straight to the fixed end |
| a reference edge of the ten cycles has no feedback edge within half a period | it has no phase error (`cycles_unmatched` counts them) and `correction_sign_ok` is 0 |

## Pump start

Both runs start the pump from its operating point rather than from 0 V, so that the release sees a settled pump, as after a hop (see the design note on the pump's start). Before the two runs the bench writes an `.op` of the pump alone (`benches/loop_pump_start.sp`) at the bench's pump code, its switches at the detector's reset levels and VCTRL held at the run's start level, in the run folder `pump_start/`, and the run's deck sets every circuit node of the pump, `ibias` and `vbn` from it. Each run prints the dump node less VCTRL at the release (`settling_dump_offset_at_release_mv`, `cycles_dump_offset_at_release_mv`), and the bench prints the larger magnitude of the two as `dump_offset_at_release_mv`, which the configuration's row `pump_start` holds to 5 mV; a run that misses is named with its figure. As with the count and the sign, a miss fails the row while the bench goes on to print the loop's figures, so that a pump fault still fails the lock rows.

The bench exits non-zero only when a simulation fails or its data cannot be read. The ten cycles' count and sign are held by the configuration's own rows `cycles_count` (`count_ok` ≥ 1) and `cycles_correction` (`correction_sign_ok` ≥ 1) at every corner, since the bench no longer fails on them.

## Ten cycles on transistors

Every block is its transistor subcircuit, in the loop bench's deck. VCTRL, `vc1` and VREG start at the 3.0 GHz level of the band walk, every node of the pump, `ibias` and `vbn` at the pump's operating point at that level, and the regulator's tail bias at its `vbn`, by initial condition, with the DAC's buffer off (see the design note on the short preset) and `dac_en` high, as the logic holds it from the start-up to standby. With the pump and the biases started at their level the release can come on the reference edge at 9 ns. The largest step is 4 ps, and 3 ps at ff, where 4 ps stopped after the release on a Newton failure that moves with the time points (see the design note on the ten cycles at ff). Every reference edge after it is 200 ps early, so the first phase error is the release offset plus 200 ps of late feedback.

| figure | measurement |
|---|---|
| count | rising `clkdiv` edges from each feedback edge to the next, at the divider's clock input; each must be exactly 12 |
| phase error | t_fb − t_ref at the PFD's pins for each reference cycle |
| correction | filter charge C1·v(vc1) + C2·v(vctrl) added from a quarter period before to a quarter period after each reference edge; `correction_sign_ok` is 1 when every cycle has its feedback edge within half a period and every cycle whose error lies 5 ps or more from the lock point (the settling run's static phase error, or zero where the settling run has not locked) adds charge of the sign of that distance |
| first edge | the first feedback edge after the release, in output cycles from the release edge at the PFD (`cycles_first_fb_from_release_edge_cycles`); its place is N cycles and the divider delay |
| power | mean current from `vdd`, which includes the 10 µA bias input, times `vdd` over the ten cycles; the bench's drivers and the tile-clock load are on their own supply |

The correction is judged from the lock point because the loop locks with the feedback a few picoseconds early, where the pump's net charge is zero (see the design note on the lock point). A cycle that has come back to within a few picoseconds of lock adds charge of the sign of its distance from the lock point, not from zero.

## Comparison with the model

`model_error_pct` is the larger of two gaps. For each run, `coctile.loopmodel.Loop` starts from the same VCTRL and `vc1` with the parameters of this bench's block runs (the band's line against VCTRL, Icp and its mismatch, Hreg's poles, R1, C1 and C2 at the corner), and its release delay is set so that its first comparison sees the run's first error. Both trajectories are taken from their own lock points, the transistors' being the settling run's static phase error and the model's the mean of its own last 20 cycles, and the gap is the largest difference of the two, cycle by cycle, as a share of the first deviation (`coctile.measure.trajectory_gap`).

## Results

RESULTS_PLACEHOLDER

TRANSISTORS_PARAGRAPH

## Run time

CPU seconds of one ngspice thread each, the transient analysis time that each run prints (`sim_*_analysis_s`), in the runs of the results table, with other loop benches on the machine.

| part | tt | ss | ff | budget |
|---|---|---|---|---|
| band walk (ring bench `curves()`) | 23 | 22 | 55 | 3 min |
| held-rail runs (two, 7 ns at 2 ps) | 88 | 74 | 80 | 2 min |
| pump operating points and regulator ac run | 1 | 1 | 2 | |
| ten cycles (54 ns, 13,700 points) | 404 (6.7 min) | 523 (8.7 min) | 200 until it stopped | 4 min |
| settling run (4 ps largest step) | 489 (8.2 min), 405 ns, 102,507 points | 950 (15.8 min), 725 ns, 183,468 points | 635 (10.6 min) at 3 ps after the 4 ps run stopped at 9.05 ns, 469 ns, 157,840 points | 6 min |
| whole bench | 1005 (16.8 min) | 1570 (26.2 min) | about 995 (16.6 min) until the stop | 15 min |

The judged end makes the settling run longer where the filter's tail is slow: at ss the model's tail falls under the planned 0.5 ps only 596 ns after the release, so the run goes nearly to the fixed end, and at tt a run that misses the rule at its planned end costs a second run to the fixed end (861 s more at commit 38a309c). The divider's output stage adds nothing that shows in the cost a time point, 4.8 ms at tt against 6 ms in the sign-off before, because the step stays at 4 ps.

The runs of the results table, one or two points side by side, gave these CPU seconds of analysis (the `sim_*_analysis_s` lines) and CPU minutes of the whole bench (the shell's user time of its process and its children). The pump's two operating points take 0.1 to 0.2 s each.

| part | tt (by hand) | ss | ff | ss −40 °C (by hand) |
|---|---|---|---|---|
| ten cycles | 401, 13,711 points | 427, 13,710 points | 555 at 3 ps, 18,198 points | 434, 13,708 points |
| settling run | 346, 421 ns, 106,555 points | 339, 381 ns, 96,439 points | 335, 385 ns, 97,447 points | 474, 545 ns, 137,927 points |
| whole bench | 12.4 min | 13.8 min | 16.5 min | 15.4 min |

Run again after the row `pump_start` was added (commit 1950161 at ff, 40735be at ss, which only reads the figure as printed), the same command gave the same figures at ss and ff and met `pump_start` with 0.057 and 0.429 mV, with the ten cycles at 329 s at ss and 521 s at ff and the whole bench at 11.5 and 16.8 CPU minutes. The ff point's 3 ps step costs its ten cycles a third more time points than 4 ps, about 2.3 CPU minutes at the 31 ms a point of the ss run. The committed bench stopped in its regulator fit after 1.3 CPU minutes at tt and 1.7 at ss −40 °C.

## Fault aimed at lock_typical

`tests/faults/lock_pump_steering.patch` swaps the gates of the pump's UP steering pair in `cp_bit`, a polarity slip between `up` and `upb`. Each unit's source then flows into the dump node while UP is high and into VCTRL while it is low, so the loop pumps VCTRL up between detector pulses. The bench meets it at its first pump operating point: with UP held high and DN low the patched pump gives −0.00 µA into VCTRL, and with DN held high the sink and the source that now flows into VCTRL leave −0.03 µA, so `pump_live` is 0, the loop is released at the trial code 8 and the settling run goes to the fixed end. It does not lock: its feedback runs fast and slips cycles, so `lock_time_ns` is 640.51 (`settling_locked = 0`), which misses `lock_typical`. The ten cycles count 12 output cycles in each feedback cycle, but their phase error runs from −321 ps to −1491 ps and wraps, one reference edge has no feedback edge within half a period, and `correction_sign_ok` is 0. No static phase error or model gap is printed. These are the figures of `signoff sim signoff/coctile.toml loop --corner tt` on a patched copy of this configuration (schematic): 1.5 CPU minutes of block runs, 7.1 for the ten cycles and 10.1 for the settling run to 729 ns (184,479 points), side by side, about 12 minutes of wall time. `make lock-fault` runs the same bench on a patched copy under `build/`. With the divider's output stage and the judged end it ran so again (`make lock-fault`, commit 9e6606c, schematic, beside other runs): `pump_live` = 0, `settling_locked` = 0, `lock_time_ns` = 640.51, one unmatched reference edge in the ten cycles and `correction_sign_ok` = 0, in 1.5 CPU minutes of block runs, 5.8 for the ten cycles and 12.1 for the settling run to 729 ns (184,479 points). The sign-off runs it as the fault `lock-pump-steering` against `lock_typical`.

With the pump started from its operating point the patched pump sources into VCTRL from the start, while the detector is in reset, so VCTRL rises through R1 and C2 faster than the dump follower follows it: at the release the dump node lies 14.96 mV under VCTRL in the settling run and 15.02 mV in the ten cycles, and `dump_offset_at_release_mv` = 15.023 fails `pump_start` besides `lock_time_ns` = 640.51, which fails `lock_typical`; `correction_sign_ok` is 0 and `count_ok` 1. These are the figures of `python3 -m benches.settling --corner tt` on a patched copy whose regulator ac deck keeps the former ideal 10 µA with 2 fF (schematic, 18.8 CPU minutes: ten cycles 393 s, settling run to 729 ns 636 s), since the committed bench stops at tt in its regulator fit before its loop runs. While it does, the sign-off cannot see the fault fail `lock_typical`.

## Not run

NOT_RUN_PLACEHOLDER
