# Two-run form of the closed-loop check

The whole loop on transistors costs about 2.7 CPU seconds per 3.0 GHz output cycle at tt, so its 800 ns run would take about 115 CPU minutes a corner, over the specification's 30 minutes. The specification's two-run form takes its place. `benches/settling.py` holds both runs and the fit that joins them.

| run | blocks on transistors | behavioural | length | figures |
|---|---|---|---|---|
| ring fit | ring, buffer, divider at N = 12, tile-clock load | none (rail held) | 3 × 10 ns | frequency and rail current at three VREG levels, clk-to-fb delay |
| settling | PFD, pump, filter, regulator, DAC with its preset buffer, comparator | ring, buffer and divider | 800 ns | `lock_time_ns`, `static_phase_error_ps`, `static_phase_error_signed_ps` |
| ten cycles | every block | none | 33 ns start, 10 reference cycles | counts, `correction_sign_ok`, `power_mw` |

## Ring fit

The ring, the buffer and the running divider are simulated with their real loads (the tile clock's `BUFx12f_ASAP7_75t_R` and 10 fF of wire) while the rail is held at one level through 1 Ω onto the regulator's rail capacitance (145 pF × `cscale`). The levels are the tap of the preset code and 30 mV (scaled with the supply) either side. Each run settles for 4 ns and measures for 6 ns. The frequency is counted at `clkdiv`, the current is the mean current of the rail source, and the clk-to-fb delay is the mean time from the last rising `clkdiv` edge to each rising `fb` edge. The frequency and the current are each fitted by the parabola through the three points (a line when two are given, `fit_curve`).

The rail is held by an ideal source in this run alone, because only its source reads the ring's own current. The fit runs use a 2 ps largest step (see the design note on the ring fit).

## Settling run

The settling deck is the transistor loop deck with the regulator's load and the oscillator replaced. The reference, the synchronous release through the kit flip-flop, the 60 ns preset through the DAC's buffer, the 500 ps step of the reference at the release, and the supply ramp are those of `benches/loop.py`.

| item | element |
|---|---|
| ring load on VREG | B-source current, the fitted parabola of the rail current in v(vreg) |
| VCO and divider | B-source current of the fitted frequency / N into 1 F, so the node counts feedback cycles; it counts only while `rst` is low and after the release request |
| first feedback edge | N output cycles after edge 0 plus the measured clk-to-fb delay; edge 0 is placed half an output cycle after `rst` falls, the mean of its random phase |
| `fb` drive | tanh of the counted phase through 1 kΩ and 10 fF and a kit `BUFx2_ASAP7_75t_R`, 25 ps of drive delay taken off the modelled delay (an estimate, not measured) |
| integration | trap, 4 ps largest step (a 10 ps step stopped at the pump's bias node at the release) |

Lock time is measured from the release edge by `coctile.measure.lock_time` at the PFD's `ref` and `fb` pins, and the static phase error is the signed mean of the last 40 reference cycles, positive when the feedback edge is late.

## Ten cycles on transistors

Every block is its transistor subcircuit, in the loop bench's deck. VCTRL, `vc1` and VREG start at the lock level by initial condition and the DAC's buffer stays off, because a short preset pulled the filter 40 mV down while the buffer started (see the design note on the short preset). The lock level is the VREG at which the fitted frequency reaches 3.0 GHz. The PFD and the divider are released on the reference edge at 33 ns, after the regulator's bias has come up through its 10 ns low-pass, and every reference edge after that is 30 ps late.

| figure | measurement |
|---|---|
| count | rising `clkdiv` edges from each feedback edge to the next, at the divider's clock input; each must be exactly 12 |
| phase error | t_fb − t_ref at the PFD's pins for each reference cycle |
| correction | filter charge C1·v(vc1) + C2·v(vctrl) added from a quarter period before to a quarter period after each reference edge; `correction_sign_ok` is 1 when every cycle with an error of 5 ps or more adds charge of the error's sign |
| power | mean current from `vdd`, which includes the 10 µA bias input, times `vdd` over the ten cycles; the kit cells of the bench are on their own supply |

## Results at tt

All figures are from the schematic (transistor and, where stated, behavioural simulation) at tt, 0.70 V, 25 °C. The codes are band 1, DAC code 36 and pump code 8, taken from the ring bench's tt results (band 1 reaches 3.0 GHz at 0.399 V with 13.8 GHz/V), not from the loop bench's own block runs. The steps of `python3 -m benches.settling --corner tt --codes 1 36 8` were run one by one through its functions (see Not run).

Ring fit:

| VREG (V) | frequency (GHz) | rail current (µA) |
|---|---|---|
| 0.3697 | 2.6088 | 337.8 |
| 0.3996 | 3.0321 | 446.3 |
| 0.4294 | 3.4458 | 570.5 |

The clk-to-fb delay is 29.9 ps (the divider bench gives 31.4 ps at tt), and the fitted 3.0 GHz level is 0.3973 V.

Ten cycles on transistors, started at VCTRL = 0.3973 V:

| reference cycle after the release | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| output cycles in the feedback cycle ending here | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 |
| phase error (ps) | 120.8 | 137.8 | 146.7 | 150.6 | 151.9 | 149.9 | 147.2 | 143.1 | 138.3 | 133.5 |
| filter charge added (fC) | 1.71 | 1.98 | 2.16 | 2.25 | 2.32 | 2.28 | 2.28 | 2.23 | 2.15 | 2.09 |

| figure | value |
|---|---|
| count check | 1 (every cycle 12) |
| `correction_sign_ok` | 1 |
| `power_mw` | 0.644 |
| ring before the release | 2.9725 GHz at VREG = 0.3955 V |

The first phase error is 121 ps late although the reference moves 30 ps late. The divider's edge 0 came 0.12 of an output cycle after `rst` fell, the release flip-flop delays `rst`, and the ring ran 0.9% slow at VREG = 0.3955 V (the regulator sat 1.8 mV under the start level). The error grows over the first five cycles while the ring is slow and then turns, and every cycle adds charge towards a faster ring.

Settling run (behavioural ring, buffer and divider fitted above, every other block on transistors, 800 ns, trap, 4 ps):

| figure | value |
|---|---|
| `lock_time_ns` | 148.5 |
| `static_phase_error_signed_ps` | −5.29 |
| `static_phase_error_ps` | 5.29 |
| first phase error after the release | −279.5 ps |
| largest phase error | 279.5 ps |
| CPU time | 2113 s (35 CPU minutes) |

The first error is smaller than the 500 ps step because the first feedback edge comes 4255 ps after the release, about 220 ps after the unmoved reference edge at the PFD's pin (edge 0 at its mean phase, the divider delay and the release flip-flop). The lock time and the static phase error are inside the architecture's 400 ns and 10 ps budgets and the specification's 600 ns and 20 ps.

The settling run took 35 CPU minutes, over the specification's 30 minutes a corner, so the two-run form does not yet fit its own budget at tt. The time step is held at 4 ps by the pump's bias node, and the kit cells that drive `ref`, `fb` and `rst` (two `BUFx2_ASAP7_75t_R`, one `BUFx2_ASAP7_75t_R` and the `DFFHQNx1_ASAP7_75t_R`) carry extracted parasitic networks, which the PFD's design note found to cut the step at every edge. Driving them through transistor two-inverter drivers, as the PFD bench does, was not tried.

## Results at ss

`fit` and `lock_cycles` at ss, 0.665 V, 125 °C, with band 0, DAC code 42 and pump code 9 from the loop bench's ss block runs. The settling run was not made at ss.

| VREG (V) | frequency (GHz) | rail current (µA) |
|---|---|---|
| 0.3639 | 2.7383 | 274.9 |
| 0.3923 | 3.0265 | 341.2 |
| 0.4208 | 3.3060 | 415.0 |

The clk-to-fb delay is 38.2 ps (divider bench 40.1 ps) and the fitted 3.0 GHz level 0.3897 V.

| reference cycle after the release | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| output cycles in the feedback cycle ending here | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 |
| phase error (ps) | 495.1 | 521.0 | 516.3 | 495.1 | 465.7 | 433.2 | 400.0 | 366.9 | 335.8 | 306.2 |
| filter charge added (fC) | 7.08 | 7.71 | 7.85 | 7.72 | 7.41 | 7.02 | 6.59 | 6.13 | 5.68 | 5.24 |

The count check and `correction_sign_ok` are 1 and `power_mw` is 0.528. The ring ran at 2.9365 GHz before the release, 2.1% slow, because VREG sat 6 mV under the start level (0.3836 V). The divider's edge 0 came only 0.03 of an output cycle after `rst` fell, and the first feedback edge came one output cycle later than the behavioural divider puts it from that edge (−327.6 ps), so the TSPC cells took the next clock edge as edge 0, as the divider's design record allows for a release closer to a clock edge than their reset recovery.

## Fit of the behaviour to the transistors

| check | behavioural | transistors | gap | required |
|---|---|---|---|---|
| VCO frequency at the ten-cycle run's VREG before the release (0.3955 V) | 2.9747 GHz | 2.9725 GHz | 0.08% | 1% |
| first feedback edge after the release, from the transistor run's own edge 0 | | | 1.2 ps | 20 ps |
| first feedback edge after the release, edge 0 at its mean phase | | | 129 ps | 20 ps |
| ss: VCO frequency at VREG = 0.3836 V | 2.9393 GHz | 2.9365 GHz | 0.09% | 1% |
| ss: first feedback edge, from the transistor run's own edge 0 | | | −327.6 ps | 20 ps |

The behavioural divider meets 20 ps only when it is given the phase of edge 0 from the transistor run. With edge 0 at its mean phase, half an output cycle after `rst` falls, the first edge can be off by up to half an output cycle (167 ps at 3.0 GHz), because that phase depends on where the ring stands when `rst` falls and no behavioural oscillator knows it. The settling run starts at the mean phase, so its first phase error carries that uncertainty on top of the 500 ps step.

## Results in the sign-off run

`signoff run signoff/coctile.toml` runs `python3 -m benches.settling` as the `loop` bench at every corner, with the loop bench's own block measurements. Schematic, with the ring, buffer and divider behavioural in the settling run only.

| figure | tt | ss | ff |
|---|---|---|---|
| band, DAC code, pump code | 1, 36, 8 | 0, 42, 9 | no figure |
| Kvco of the band (GHz/V) | 13.9 | 10.0 | |
| loop bandwidth and phase margin (open-loop model with the measured Kvco and Icp) | 7.28 MHz, 65.5° | 7.01 MHz, 63.1° | |
| `lock_time_ns` (settling run) | 148.53 | 208.54 | |
| `static_phase_error_ps` (settling run, feedback early) | 5.29 | 14.58 | |
| counts in the ten transistor cycles | 12 in every cycle | 12 in every cycle | |
| `correction_sign_ok` | 1 | 1 | |
| `power_mw` (ten transistor cycles) | 0.644 | 0.528 | |

At ff the bench stops in its first ring-gain deck, which has no operating point (see the design note on the operating point at ff). At ss the ten-cycle run's first feedback edge came one output cycle late, because the release fell 0.03 of a cycle before a clock edge, so its phase error started near 495 ps instead of 30 ps. The count and the sign of the correction are right in every cycle.

## Not run

The ff corner has no figure. The settling run takes 35 CPU minutes at tt, over the specification's 30. The ten-cycle run does not check the DAC's preset, which the settling run and the loop bench do. The 25 ps drive delay of the behavioural `fb` is an estimate and was not measured.
