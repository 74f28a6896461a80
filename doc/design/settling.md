# Two-run form of the closed-loop check

The whole loop on transistors costs about 2.7 CPU seconds per 3.0 GHz output cycle, so a run long enough to settle and show its final mean would take 60 to 110 CPU minutes a corner, over the specification's 30 minutes. The specification's two-run form takes its place, and `benches/settling.py` is the signed-off `loop` bench. It measures the blocks at the corner, runs the settling run and the ten transistor cycles side by side, and compares both with the phase-domain model.

| part | blocks on transistors | behavioural | length | figures |
|---|---|---|---|---|
| block runs | ring, buffer, divider and tile-clock load in the ring bench's `curves()` and on a held rail; the pump; the regulator | none | two levels of each band on the walk, two held-rail runs of 7 ns, two operating points, one ac run | band, Kvco, preset code, pump code, Icp, Hreg, the behavioural fit |
| settling run | PFD, pump, filter, regulator | ring, buffer and divider | 9 ns start, then the model's settling time and 30 reference cycles after the release, at most 800 ns | `lock_time_ns`, `static_phase_error_ps` |
| ten cycles | every block | none | 9 ns start and 11 reference cycles | counts, `correction_sign_ok`, `power_mw` |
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
| start | VCTRL, `vc1` and VREG at the tap of the preset code, and `vbn` and the regulator's tail bias at the pump's `vbn`, by initial condition |
| integration | trap, 4 ps largest step |

Every longer step stopped with a time step too small at a detector event (see the design note on the settling run's step). The run ends by a stated rule. The model, with this bench's parameters and the settling run's expected first error, gives the time after which its error stays within 2 ps of its final value, and the run goes on from there for the 20 reference cycles of the final mean and 10 more, at most to 800 ns. Lock time is measured from the release edge by `coctile.measure.lock_time` at the PFD's `ref` and `fb` pins, and the static phase error is the signed mean of the last 20 reference cycles, positive when the feedback edge is late. If the run ends before lock has held for those 20 cycles, `lock_time` fails and the bench fails with it. The slope of the error over the final stretch is printed as `settling_final_drift_ps_per_cycle`.

## Ten cycles on transistors

Every block is its transistor subcircuit, in the loop bench's deck. VCTRL, `vc1` and VREG start at the 3.0 GHz level of the band walk, and `vbn` and the regulator's tail bias at the pump's `vbn`, by initial condition, with the DAC's buffer off (see the design note on the short preset). With the biases started at their level the release can come on the reference edge at 9 ns. Every reference edge after it is 200 ps early, so the first phase error is the release offset plus 200 ps of late feedback.

| figure | measurement |
|---|---|
| count | rising `clkdiv` edges from each feedback edge to the next, at the divider's clock input; each must be exactly 12 |
| phase error | t_fb − t_ref at the PFD's pins for each reference cycle |
| correction | filter charge C1·v(vc1) + C2·v(vctrl) added from a quarter period before to a quarter period after each reference edge; `correction_sign_ok` is 1 when every cycle whose error lies 5 ps or more from the lock point (the settling run's static phase error) adds charge of the sign of that distance |
| first edge | the first feedback edge after the release, in output cycles from the release edge at the PFD (`cycles_first_fb_from_release_edge_cycles`); its place is N cycles and the divider delay |
| power | mean current from `vdd`, which includes the 10 µA bias input, times `vdd` over the ten cycles; the bench's drivers and the tile-clock load are on their own supply |

The correction is judged from the lock point because the loop locks with the feedback a few picoseconds early, where the pump's net charge balances the filter's leakage. A cycle that has come back to within a few picoseconds of lock adds charge of the sign of its distance from the lock point, not from zero.

## Comparison with the model

`model_error_pct` is the larger of two gaps. For each run, `coctile.loopmodel.Loop` starts from the same VCTRL and `vc1` with the parameters of this bench's block runs (the band's line against VCTRL, Icp and its mismatch, Hreg's poles, R1, C1 and C2 at the corner), and its release delay is set so that its first comparison sees the run's first error. Both trajectories are taken from their own lock points, the transistors' being the settling run's static phase error and the model's the mean of its own last 20 cycles, and the gap is the largest difference of the two, cycle by cycle, as a share of the first deviation (`coctile.measure.trajectory_gap`).

## Results

All figures are from the schematic: transistor simulation, with the ring, buffer and divider behavioural in the settling run only, and from the model where a row says so. The runs were `python3 -m benches.settling --corner tt` and `--corner ss` by hand and `signoff sim signoff/coctile.toml loop --corner ff`, each at its corner's own temperature (tt 25 °C, ss 125 °C, ff −40 °C). The tt run ended its settling run by the earlier rule, 30 reference cycles after the model's lock time (405 ns), and took the band walk's curves two levels a call; the ss and ff runs used the rule above. At ff the ten-cycle run stopped 1.1 ns after its release with a time step too small (see the design note on the ten cycles at ff), so the bench failed there and signoff has no ff figure; the ff column gives what the settling run printed.

| figure | tt | ss | ff |
|---|---|---|---|
| band, DAC code, pump code | 1, 35, 8 | 0, 33, 8 | 2, 29, 9 |
| Kvco of the band (GHz/V) | 13.94 | 9.85 | 18.28 |
| Icp (µA) and UP−DN mismatch | 15.94, −0.63% | 18.26, −1.01% | 17.74, −0.43% |
| regulator pole (MHz) | 468 | 149 | 913 |
| model bandwidth and phase margin | 7.27 MHz, 65.6° | 6.95 MHz, 64.5° | 8.64 MHz, 63.3° |
| `lock_time_ns` (settling run) | 188.51 | 64.51 | 148.51 |
| `static_phase_error_signed_ps` (settling run) | +1.19 | −2.46 | −5.57 |
| slope of the error over the final 20 cycles (ps a cycle) | −0.35 | −0.20 | −0.15 |
| settling run's end (ns) | 405 | 365 | 437 |
| counts in the ten transistor cycles | 12 in every cycle | 12 in every cycle | stopped at 10.13 ns |
| `correction_sign_ok` | 1 | 1 | none |
| first feedback edge, output cycles after the release edge (place 12.09, 12.11, none) | 12.79 | 12.38 | none |
| `power_mw` (ten transistor cycles) | 0.701 | 0.612 | none |
| model gap, settling run | 6.95% (cycle 13) | 6.42% (cycle 14) | none |
| model gap, ten cycles | 3.55% (cycle 11) | 0.91% (cycle 10) | none |
| `model_error_pct` | 6.95 | 6.42 | none (the bench failed) |

The settling runs start from the 500 ps step with a first error of −260 to −270 ps, because the behavioural divider's first edge comes about 240 ps after the release edge. At tt the transistor loop overshoots to +75 ps (29% of the first error) and the model to +93 ps; at ss the transistor loop comes back without overshoot while the model overshoots by about 6%. The ten cycles, released with the reference 200 ps early, start at +460 ps (tt) and +345 ps (ss) and follow the model within 16 ps at tt and 3 ps at ss.

The lock figures are read before the loop has fully settled. The error still drifts by 0.2 to 0.35 ps a cycle over the final stretch, the slow tail of the filter's pole-zero pair with the held nodes' leakage, and it drifts faster than the model's, which is inside 2 ps of its final value by then. The static phase error printed is the mean of that stretch. The earlier 800 ns settling runs, with the kit cells in the reference and release paths and the earlier pump bias, gave −5.3 ps at tt and −14.6 ps at ss, so the converged figure may lie 5 to 12 ps further towards early feedback. Both are inside the specification's 20 ps.

The first feedback edge after a release lands within one output cycle of its place (N output cycles and the divider delay after the release edge at the PFD) at tt and ss: 0.70 and 0.27 of a cycle late, set by the ring's phase when `rst` falls (0.60 and 0.19 of a cycle). The behavioural divider, given the transistor run's own edge 0, places its first edge within 2.0 ps (tt) and 8.6 ps (ss) of the transistor divider's, and with edge 0 at its mean phase 36.6 ps early (tt) and 111.8 ps late (ss). The divider's retimed release has not landed in `blocks/div.sp`, so the behavioural rule is unchanged.

## Run time

CPU seconds of one ngspice thread each, from the bench's `sim_*` lines (the transient analysis time of each run, which stays its own while the two runs share the machine, and the children's CPU time for the ring bench's runs).

| part | tt | ss | ff | budget |
|---|---|---|---|---|
| band walk (ring bench `curves()`, four points, six at ff) | 35 | 37 | 80 | |
| held-rail runs (two, 7 ns at 2 ps) | 87 | 100 | 237, of which 121 in a trap run that stopped | |
| pump operating points and regulator ac run | 1 | 1 | 2 | |
| block runs and ring fit together | 123 (2.0 min) | 137 (2.3 min) | 319 (5.3 min) | 5 min |
| ten cycles (54 ns, 13,700 points) | 407 (6.8 min) | 485 (8.1 min) | 192 until it stopped | 4 min |
| settling run | 807 (13.5 min), 405 ns | 1006 (16.8 min), 365 ns | 1054 (17.6 min), 437 ns | 6 min |
| whole bench | 1337 (22.3 min) | 1628 (27.1 min) | 1565 (26.1 min) until the stop | 15 min |

The bench takes 22 to 27 CPU minutes a corner against the architecture's 15 (it took about 80 before), and its wall time is the block runs plus the longer of the two side-by-side runs, 16 to 19 minutes. The settling run costs 2.0 to 2.8 CPU seconds a simulated nanosecond at its 4 ps step, about 60% of it in the idle DAC and comparator, which stay in the deck for their load on the filter. The ten cycles cost 35 ms a time point. Neither fits its budget while the step stays at 4 ps (see the design note on the settling run's step). At tt the present rule would end the settling run near 530 ns, about 4 CPU minutes more than the run above.

## Not run

- The ten cycles at ff did not reach their end, so ff has no count, sign, power or model figure.
- The settling run at tt was not repeated with the final stop rule; its figures come from the run that ended 30 cycles after the model's lock time.
- No run of the static phase error to full convergence; the error still drifts at the end of every settling run (see Results).
- The behavioural divider's first-edge rule was not updated, because the divider's retimed release has not landed.
- The 25 ps drive delay of the behavioural `fb` is an estimate and was not measured.
