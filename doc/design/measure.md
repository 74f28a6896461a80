# Measurements

`coctile/measure.py` turns simulated waveforms and edge lists into the specification's figures. The benches and the datasheet cite these definitions. Every function takes SI units (seconds, hertz, volts, amperes) and raises `ValueError` on input it cannot measure, so a figure is never printed from a run that did not show it. `coctile/plots.py` draws the project's standard figures from the same data.

## Definitions

| function | returns | definition as implemented | raises on |
|---|---|---|---|
| `crossings(time, signal, level, rising=True)` | array of s | Times where the signal passes the level in the given direction, linear between the two samples either side. A sample exactly on the level counts with the side it came from, so a touch of the level is no crossing. | unequal lengths, fewer than 2 samples, a non-finite sample or level, time not strictly increasing |
| `frequency(time, signal, level, start=0.0)` | Hz | (count − 1) / (last − first) over the rising crossings at or after `start`. | fewer than 3 such crossings, and all of the above |
| `overlap_pct(bands)` | % | For each pair of adjacent bands in code order, (min(high) − max(low)) / max(span) × 100, negative for a gap; the smallest pair. The wider span is the divisor (design review finding 10). | fewer than 2 bands, any f_low ≥ f_high, a non-finite edge |
| `aim_margin_mv(curves, targets, window=(0.35, 0.43))` | mV | For each target, the best band's min(v − window low, window high − v), with v the control voltage at which the band's curve reaches the target by linear interpolation; a band whose curve does not reach the target counts as −∞. The worst target. −∞ if a target is reached by no band. | no curves or targets, a curve whose frequency is not strictly monotonic, vctrl not monotonic, unequal lengths, a non-finite sample, an empty window |
| `phase_errors(ref_edges, fb_edges, period)` | (times, errors) in s | For each reference rising edge, t_fb − t_ref of the nearest feedback rising edge within half a period (positive: feedback late), else NaN; on an exact tie the earlier edge. `times` are the reference edges. | edges not strictly increasing or not finite, period ≤ 0 |
| `lock_time(ref_edges, fb_edges, period, start, window=25e-12, tolerance=1e-3, final_cycles=40)` | s | From `start` to the first reference edge at or after it from which every phase error lies within ±`window` of the final mean (the mean of the last `final_cycles` errors) and every feedback period, measured between consecutive feedback edges and ending on the matched edge, lies within ±`tolerance` of `period`. | fewer than `final_cycles` + 1 reference edges after `start`, a NaN among the final errors, a run that is not settled at its last edge or settles later than the first of its final cycles |
| `static_phase_error(ref_edges, fb_edges, period, final_cycles=40)` | s, signed | Mean of the last `final_cycles` phase errors; the row takes its magnitude. | fewer than `final_cycles` reference edges, a NaN among them |
| `power(time, current, vdd, start, stop)` | W | vdd × the trapezoidal time average of the supply current over [start, stop], the ends interpolated. Current is positive when drawn from the supply; ngspice reports the current of a supply source as negative, so a bench negates it. | a window outside the data or empty, a negative mean current, vdd ≤ 0, and all sample faults |
| `trajectory_gap(model, transistors, initial=None)` | share | Largest \|model − transistors\| over the cycles of two phase-error trajectories of one length, divided by \|initial\|, the transistors' first error unless given; the loop bench prints it × 100 as `model_error_pct`. | unequal or one-cycle trajectories, a non-finite error, an initial error of zero |

## Notes on the definitions

- The feedback period is judged against the `period` argument, the reference period the bench sets, not against measured reference edges.
- A lock edge needs a known feedback period, so the first reference edge of a run with no feedback edge before it cannot be the lock edge.
- With a settling error e(t) of time constant τ, the feedback period deviates by about e·T/τ, so the ±0.1% period condition is the binding one whenever τ < 25 ps / 0.1% = 25 ns. A 7.5 MHz loop has τ near 21 ns, so on transistors the period condition may set the lock time rather than the ±25 ps window.
- A lock that holds only inside the last `final_cycles` cycles is not a lock: those cycles set the mean, and the run does not show that it holds beyond them.
- `aim_margin_mv` returns −∞ when a target lies outside every band; a bench that prints it writes a figure that `coctile.ngspice.values` cannot read back, which fails the check as it should.

## Plots

| function | figure |
|---|---|
| `tuning_curves(curves, labels, path, title, window=None, targets=())` | frequency (GHz) against VCTRL (V), one line per band, the window shaded and targets dashed when given |
| `lock_transient(times, errors, vctrl_time, vctrl, path, title)` | phase error per reference cycle (ps) above VCTRL (V), both against time (ns) |
| `phase_noise_by_source(offsets, sources, path, title)` | phase noise (dBc/Hz) against offset (Hz, logarithmic), one line per source |

Each writes an 800 × 500 pixel PNG at 100 dpi with the Agg backend, creates the folder, and returns the path. Inputs of unequal length, empty inputs and non-positive offsets raise `ValueError`.

## Tests and results

`make test-measure` runs `tests/test_measure.py` and `tests/test_plots.py` with pytest; neither runs ngspice. No circuit was simulated for this part, and no figure here comes from the model or the schematic.

| check | known answer | result |
|---|---|---|
| 3.0 GHz sine, 1200 uneven samples | 3.0 GHz within 0.1%; falling crossings half a period after rising, within 1 ps | pass |
| frequency step at 6 ns, `start` at the step | 3.0 GHz, not the 1.5 GHz before it | pass |
| bands (1.0, 2.0) and (1.9167, 2.6667) in both orders | 8.33%, not the 11.1% against the narrower span | pass |
| bands (1.0, 2.0) and (1.9167, 2.1667) in both orders | 8.33%, not 33.3% | pass |
| aim margin, best band first and last; worst target first and last | 40 mV; 5 mV | pass |
| feedback lagging and leading by 12 ps | +12 ps and −12 ps | pass |
| error 500 ps · exp(−t / 50 ns) from `start` | 50 ns · ln(500 / 25) = 149.8 ns within one 4 ns reference period | pass |
| the same error with τ = 15 ns | τ · ln(500 ps · (1 − e^(−T/τ)) / 4 ps) + T, set by the period condition, within one period | pass |
| extra feedback edge; feedback 20 ps late from one edge on | lock two edges after the glitch; one edge after the step | pass |
| limit cycle, lost feedback, lock only in the final cycles, too few cycles | raise | pass |
| ramp current with a window between samples | exact trapezoidal mean | pass |
| supply current of ngspice's sign (negative) | raise | pass |
| two trajectories 30 ps apart at one cycle of a −300 ps start, in both orders; the gap early and late; a trajectory of the opposite sign | 0.1; the larger of 0.1 and 0.05; 2.0 | pass |
| trajectories of unequal length, one cycle, a NaN, a zero first error | raise | pass |

Beyond these, each of 18 one-line faults planted by hand in a copy of `measure.py` (rising for falling, count for count − 1, narrower span, largest overlap, volts for millivolts, worst band, last target for worst target, swapped sign, whole-period search, no period condition, zero final mean, first cycles for last, no vdd, no end interpolation, no final-stretch check, no sign check, absolute time, always the later edge) made at least one test fail. That check is not kept in the tree.
