# Ten cycles: the model's start and the step rule

The ten cycles' model gap at tt rose from 14.0% to 27.8% when the run went onto the loop decks' charge tolerance of 1e-18 C (see the design note on the lock point's step). The design note on the lock point's step put it down to the model's start, not the loop: the ring in the analog top ran 0.26% fast of the band walk's level before the release, a ramp of about 10 ps of feedback phase a reference cycle, while the model started at exactly 3.0 GHz on the band's line. The model of the ten cycles now starts from the ring's own frequency at the release, the mean frequency of `clkdiv` over the 3 ns before it (`cycles_ring_frequency_ghz`), which moves the band's curve by a constant (`coctile.loopmodel.started_at`, passed by `benches.settling.model_gap`). The settling run's model keeps the band's line, since its behavioural ring is fitted on the same held-rail runs.

The ten cycles can be run alone, with the block runs they need, at one or more largest steps and a charge tolerance (`python3 -m benches.cycles --corner C --lock-point PS --step 8 --step 4 --chgtol 1e-17`); given steps that halve, it prints each cycle's move. The runs below are of that command at tt 25 °C, one step an invocation and two invocations side by side with the lock point of the sign-off of commit 56bdb67 (+1.83 ps), schematic, with the wire load on the top's nets. CPU seconds are each ngspice run's own (`sim_cycles_cpu_s`, one run a process).

| run | points | CPU s | ring before the release (GHz) | first error (ps) | model gap |
|---|---|---|---|---|---|
| `chgtol` = 1e-17 C, 8 ps largest step | 33,443 | 1207 | 3.00288 | +395.02 | 2.60% |
| `chgtol` = 1e-17 C, 4 ps largest step | 34,889 | 1227 | 3.00347 | +403.37 | 2.60% |
| `chgtol` = 1e-18 C, 8 ps largest step | 49,299 | 1635 | 3.00292 | +396.49 | 2.29% |
| `chgtol` = 1e-18 C, 4 ps largest step | 50,702 | 1666 | 3.00355 | +403.23 | 2.46% |
| `chgtol` = 1e-17 C, 4 ps, released at 5 ns, one cycle (14 ns) | 8,717 | 302 | 3.01441 | +406.64 | 4.40% over two cycles |

With the model started from the ring's own frequency the gap is 2.29 to 2.60% on either tolerance and step, against the 20% of `model_agreement`. Every run counts 12 output cycles in every feedback cycle, adds charge of the right sign in every judged cycle, and gives 0.7406 to 0.7407 mW.

The halving rule is met on neither tolerance. From 8 to 4 ps the eleven errors move by +8.35, +6.28, +4.38, +2.58, +1.14, −0.03, −1.05, −1.60, −2.25, −2.73 and −2.82 ps at 1e-17 C, and by +6.74, +5.08, +3.35, +2.01, +0.84, −0.06, −0.94, −1.56, −2.12, −2.52 and −2.79 ps at 1e-18 C. At 4 ps the two tolerances give errors within 0.9 ps of each other (+403.37 against +403.23 ps first, −16.13 against −17.00 ps last), so it is the largest step that moves them, not the charge tolerance. Most of the first move is the ring's phase at the release: the first output edge after `rst` falls comes 0.345 of an output cycle after it at 8 ps and 0.372 at 4 ps on 1e-17 C, 0.350 and 0.372 on 1e-18 C (`cycles_clock_phase`), 7 to 9 ps, the phase that the free-running ring gathers over its 9 ns start and that sets the first feedback edge. The rest is the loop's own: scaled by the first error, the two trajectories still part by 2.5 ps at the tenth cycle. On either tolerance the charge control paces the step through the ring's edges as well as the detector's, so 8 ps gives only 3 to 4% fewer points than 4 ps, and the runs cost 2.4 (1e-17 C) and 3.6 times (1e-18 C) the default tolerance's 13,711 points. Whether a step under 4 ps meets the rule is not known: no run at 2 ps, on the default tolerance or on 1e-17 C, was made to compare with 4 ps.

A shorter start does not serve. With the release at 5 ns instead of 9 the ring's frequency was still settling in the window before it: from the start it runs 3.050 GHz at 1.5 ns, 3.014 at 3 ns, 3.007 at 4.5 ns and 3.002 to 3.006 from 6 to 8.8 ns, so the window read 3.01441 GHz, 0.38% over the frequency at which the ring then ran, and the model would start from a frequency the ring leaves. The start stays at 9 ns.

The ten cycles in the sign-off therefore keep ngspice's default charge tolerance at 4 ps (3 ps at ff), which no halving shows converged, and the open item `cycles-tolerance` in `signoff/pending` stands with these figures.

## From 4 to 2 ps on the default tolerance

`python3 -m benches.cycles --corner tt --lock-point 2.83 --step 4` and the same with `--step 2` ran side by side by hand (tt 25 °C, schematic, ngspice's default charge tolerance, the lock point of the sign-off of commit 7ab5ea4). The 4 ps run took 13,712 points and 301.2 CPU seconds, the 2 ps run 27,189 points and 527.0. Both counted 12 in every cycle with the correction of the right sign, and the dump node lay 0.30 mV from VCTRL at the release.

| figure | 4 ps | 2 ps |
|---|---|---|
| the ring's frequency before the release | 3.00227 GHz | 3.00389 GHz |
| errors from the lock point, cycles 1, 6 and 11 (ps) | +408.39, +114.74, −8.12 | +402.06, +104.20, −20.26 |
| model gap of the ten cycles | 3.09% | 2.64% |

Halving moves the eleven errors by −6.33, −8.38, −8.49, −9.36, −10.95, −10.54, −10.70, −10.63, −10.87, −11.55 and −12.14 ps, more than from 8 to 4 ps. The ring in the top runs 0.054% faster at 2 ps, 2.2 ps of phase a reference cycle before the loop corrects it: its trap integration is not converged at 4 ps, so the first error moves with the ring's phase at the release and every later one with its frequency. The model gap, which starts from the run's own frequency and first error, moves by 0.45 points only. Since the frequency error of trap falls with the square of the step, meeting 0.5 ps would take a step under 1 ps, about three times the points of the 2 ps run, and its halving check at half that step, together about 70 CPU minutes a corner against the ten cycles' 8; that is out of the budget, and `cycles-tolerance` stays open with these figures.
