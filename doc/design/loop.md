# Closed loop

The loop is the architecture's integer-N charge-pump loop at N = 12: the PFD compares the 250 MHz reference with the divided clock, the pump drives the series R1-C1 filter with its shunt C2, the regulator copies VCTRL onto the ring rail, and the buffer feeds the tile clock and the divider. The loop values come from `coctile/loopcalc.py`, a behavioural deck (`benches/behavioural.py`) checks them in the time domain, and the signed-off bench `benches/loop.py` runs every block on transistors from the preset codes with a 500 ps phase error.

## Loop values

The open loop is

G(s) = (Icp / 2π) · Z(s) · Hreg(s) · (2π Kvco / s) · (1 / N) · e^(−s Tref / 2)

with Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))) and Hreg(s) two coincident real poles placed so that |Hreg| is 3 dB down at the regulator's f−3dB. This form reproduces the architecture's table: with the calibrated gain held at 7.5 MHz within ±10% and R and C at ±20%, the worst phase margin at a 70 MHz regulator is 55.0° (table 54.8°) and the bandwidth spans 6.67 to 8.41 MHz (table 6.65 to 8.44 MHz). A second-order regulator with Q = 0.71 gives 54.1°, so the two-pole real form is the one that the table was computed with.

The pump code follows the loop-gain calibration's rule. The crossover of Icp·R1·Kvco / (N ω) is put at 7.5 MHz, which gives Icp = 2π · 7.5 MHz · N / (R1 · Kvco), and the nearest code of 2 µA is taken (1 to 31).

| case | Kvco (GHz/V) | pump code | Icp (µA) | Hreg f−3dB (MHz) | bandwidth (MHz) | phase margin (°) |
|---|---|---|---|---|---|---|
| architecture's starting point | 8.0 | 14 | 28 | 100 | 7.32 | 61.1 |
| architecture's starting point | 8.0 | 14 | 28 | 70 | 7.30 | 58.8 |
| ring's measured gain, band 1, tt | 13.8 | 8 | 16 | 100 | 7.22 | 61.2 |
| ring's measured gain, band 1, tt | 13.8 | 8 | 16 | 70 | 7.20 | 59.0 |

The figures are from the model (`coctile.loopcalc`, the open loop above). The ring's gain is the ring bench's figure near 3.0 GHz at tt (schematic). The measured gain is nearly twice the architecture's 8 GHz/V, and the pump code absorbs it, so the bandwidth stays near 7.2 MHz. Rounding to whole codes leaves the bandwidth 2 to 4% under 7.5 MHz at N = 12.

## Behavioural loop

The behavioural deck keeps the real filter (the `lf` block) and replaces the other blocks by ideal ones: an XSPICE PFD with a 50 ps reset delay, a pump current of Icp · (UP − DN), a follower of two coincident poles, and a VCO that integrates f = 3.0 GHz + Kvco · (VREG − V0) into a phase. The divider counts that phase from the release. The reference carries its 500 ps step from the first edge after the release, and VCTRL and `vc1` start at the preset level by initial condition. It is a design aid and is not signed off.

`python3 -m benches.behavioural --corner tt` (Kvco = 8 GHz/V, code 14, Hreg 100 MHz, 800 ns, trap, 4 ps largest step):

| figure | value |
|---|---|
| first phase error | −500.0 ps |
| largest overshoot | about 75 ps (15% of the step) |
| lock time (±25 ps of the final mean and ±0.1% period) | 180.5 ns |
| static phase error | −0.58 ps |
| largest gap to the continuous-time linear response of the same loop | 13.7% of the step |

The overshoot matches a margin near 61°. The gap to the continuous-time response comes from the loop's sampling: the continuous model starts correcting at the release, the sampled loop only at the first comparison, so its error trails by about half a reference period through the first 40 ns.

### Swaps to transistors

The blocks were to be swapped in one at a time (`--stage pfd`, `cp`, `oscillator`, `div`), each stage keeping the swaps before it.

| stage | blocks on transistors | result |
|---|---|---|
| ideal | none (filter only) | locks, 180.5 ns, −0.58 ps |
| pfd | pfd | stopped at 85 ns with a time step too small at `xpfd.up_top`, 20 ns after the release |
| cp | pfd, cp, lf | not run |
| oscillator | pfd, cp, lf, reg, ring, buf | not run |
| div | all but the DAC | not run |
| loop deck | every block | locks, 128.5 ns, −6.98 ps (results below) |

The PFD stage drives the PFD's `fb` input from a behavioural source (tanh edges of about 20 ps) and its `ref` and `rst` from ideal PWL sources. The failure has not been traced, and the transistor loop, which drives the PFD from the divider and kit buffers, was run instead.

## Closed-loop bench

`python3 -m benches.loop --corner C` first measures the blocks that the comparison with the model needs, and then runs the whole loop. The signed-off two-run form (`benches/settling.py`) makes the same block measurements.

| step | run | result |
|---|---|---|
| band walk | the ring bench's `curves()` at VCTRL = 0.36 and 0.42 V, from band 1 until two bands bracket 0.39 V | the band whose 3.0 GHz level lies nearest 0.39 V inside 0.32 to 0.46 V, that level, Kvco there, and the nearest DAC code |
| ring on a held rail | ring, buffer and running divider at N = 12 with the tile-clock load, the rail held at 0.36 and 0.42 V through 1 Ω on 145 pF × `cscale`, 3 ns settling and 4 ns of counting, no operating point | frequency, rail current and clk-to-fb delay of the chosen band |
| pump current | operating point of the pump at code 8 and then at the chosen code with its output held at the lock level, UP on and DN on | unit current, Icp, mismatch and `vbn` |
| pump code | `coctile.loopmodel.pump_code` with Kvco, the measured unit current and R1 at the corner's `rscale` | the code for the model's target bandwidth |
| regulator | ac run of the regulator with the pump's `vbn` (`benches/loop_regulator.sp`), its load the ring's rail current fitted against VREG, whose slope is the ring's conductance | one or two real poles fitted where the response keeps 90% of its low-frequency value |

The pump code from measured Kvco and Icp stands in for the loop-gain calibration, which measures Icp·R1 through the SAR, while the bench takes R1 at its nominal value times `rscale`. The band walk and the held-rail runs start without an operating point, because the divider has none at ff, −40 °C (see the design note on the operating point at ff).

The rail capacitor's 5 Ω series resistance puts a zero in the regulator's response near 220 MHz, so no set of two real poles follows the whole response. The poles are fitted below the frequency where the response falls to 90%, which is about 150 MHz at tt, twenty times the loop's bandwidth, and every fit must follow the response within 5% there. At tt this gives one pole at 468 MHz, where the step measurement of the first bench gave 502 MHz as a lower bound.

### Loop deck

Every block is its transistor subcircuit, and nothing ideal stands in or between them.

| item | bench element |
|---|---|
| supply | `{vdd}` for the nine blocks, ramped from zero over the first 0.5 ns; the bench's drivers and the tile-clock load on their own supply, so that the IP's power is read alone |
| reference | PWL source with 20 ps edges through a two-inverter driver (`benches/loop_drivers.sp`, LVT inverters of 2 and 4 fins), rising edges from 1 ns every 4 ns |
| release | a PWL source that falls 30 ps after the reference edge of the release, an estimate of a flip-flop's clock-to-output delay, through the same driver onto `rst` of the PFD and the divider |
| phase step | every reference edge after the release edge is moved by the step (500 ps late in the lock runs) |
| preset | DAC `en` and `preset` high through 1 kΩ until 61 ns, DAC code from the band walk, `presetc1` low; after the preset `dac_en` stays high, as the logic holds it from the start-up to standby, with the string holding the tap and the buffer idle |
| static codes | band, pump code, ratio (N = 12), pump and regulator `en` tied to the rails |
| comparator | inputs `tap` and VCTRL, clock and swap low |
| bias | 10 µA from `vdd` into `ibias` through 10 MΩ with 100 fF of pin and route, the subcircuit of `benches/bias_source.sp` that every deck feeding `ibias` includes; the IP's only ideal source |
| tile clock load | kit `BUFx12f_ASAP7_75t_R` input and 10 fF × `cscale` of wire on `clkout` |
| integration | trap, largest step 4 ps (at least 83 steps a 3.0 GHz cycle) |

The kit buffers and flip-flop that first drove the reference and the release carried extracted parasitic networks, which cut the time step at every edge; the bench's own drivers replace them, and a release does not need a flip-flop in a bench whose release time is fixed. Steps over 4 ps stop at the detector's events whatever drives the bias input (see the design note on the settling run's step). The run has no operating point (see the design note on the loop's operating point). Lock time follows the architecture's definition from the release edge, measured at the PFD's `ref` and `fb` pins by `coctile.measure.lock_time`. The static phase error is the signed mean of the last 40 reference cycles (`static_phase_error_ps` prints its magnitude, `static_phase_error_signed_ps` the sign, positive when the feedback edge is late). Power is the mean supply current from `vdd`, including the 10 µA bias, times `vdd` over the last 100 ns. With the block measurements, the run also prints `model_error_pct`, the comparison of its phase-error trajectory with the model's from the same start (see the design record of the two-run form); `make model-transistors` runs it for 500 ns at tt.

## Run time

Every figure below is CPU time of one ngspice process (one thread) on the shared machine, from the bench's own `sim_<name>_cpu_s` lines. These runs were made with the first bench, whose reference and release went through kit cells and whose block runs were ring-gain and regulator-step decks; the present block runs and their cost are in the design record of the two-run form.

| run | corner | simulated | output cycles | CPU s | CPU s per output cycle | projection to 800 ns |
|---|---|---|---|---|---|---|
| loop, preset only (`--codes 1 36 8 --cycles 60`) | tt | 20 ns | 60 | 142 | 2.37 | 95 min |
| loop, release check (`make review-release`) | tt | 106 ns | 318 | 881 | 2.77 | 111 min |
| loop, ten reference cycles (`--cycles 120`) | ss | 40 ns | 120 | 317 | 2.64 | 106 min |
| loop, lock run (`--codes 1 36 8 --stop 500`) | tt | 500 ns | 1500 | 4189 | 2.79 | 112 min |
| ring gain, one band (two levels) | ss | 70 ns | | 291 to 314 | | |
| regulator step | ss | 45 ns | | 168 | | |
| pump operating point | ss | | | 0.4 | | |

`make review-timing` runs the bench with `--cycles 120` at tt and then at ss. Its ss line gave the row above. Its tt line stopped in the regulator step, so the tt rate comes from the release run and the preset-only run, and the tt ring-gain runs at the shorter 2 ps step cost 506 to 513 CPU seconds a band.

The 800 ns run needs five times the architecture's 20 CPU minutes and over three times the specification's 30 minutes at tt and ss, so both corners need the specification's two-run form (the design note on the loop's run time). The block measurements add about 13 CPU minutes at ss. The single 800 ns run stays in the bench as `make loop-transistors`.

## Release

`make review-release` (`python3 -m benches.loop --corner tt --release`) runs the loop deck for ten reference cycles after the synchronous release without the phase step, from the schematic at tt, 25 °C. This run used band 1, DAC code 36 (0.400 V) and pump code 8, taken from the ring bench's tt results (band 1 reaches 3.0 GHz at 0.399 V with 13.8 GHz/V), not from the bench's own block runs.

| reference cycle after the release | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| phase error (ps, feedback late positive) | 241.1 | 187.5 | 130.1 | 79.0 | 35.6 | −1.2 | −30.9 | −54.8 | −74.4 | −89.8 |

The first UP pulse is 292.5 ps and the first DN pulse 55.5 ps, so the first PFD pulse is shorter than one output cycle (333.3 ps), as the design review's finding on the release asks. The margin is only 41 ps. The first feedback edge lands within one output cycle of its ideal place because the divider restarts on the first clock edge after its reset falls, whose phase is random within an output cycle, plus the flip-flop's and the divider's delays. The loop then corrects the error at the rate of its 7.2 MHz bandwidth and overshoots.

## Results at tt

The whole loop on transistors locks at tt. The run was `make model-transistors` (`python3 -m benches.loop --corner tt --stop 500 --plot doc/plots/lock_tt_500ns.png`): the bench's own block runs, then the loop deck for 500 ns instead of 800 ns, from the schematic at tt, 0.70 V, 25 °C, with `dac_en` held high, the DAC's idle park, the detector's outputs tapered to drive the pump's switches and the loop decks' charge tolerance of 1e-18 C (`doc/notes/loop-lock-point-step.md`), by hand beside other runs. The block runs chose band 1, DAC code 36 (0.4000 V) and pump code 9 (Icp 17.69 µA), the codes of the loop bench's tt point.

| figure | value | specification |
|---|---|---|
| first phase error after the release (the 500 ps step less the release offset) | −445.6 ps from the lock point | |
| lock time from the release edge | 72.51 ns | ≤ 600 ns |
| static phase error, signed mean of the last 40 reference cycles | +2.739 ps (feedback late) | magnitude ≤ 20 ps |
| supply power from `vdd` with the 10 µA bias, last 100 ns | 0.7193 mW | ≤ 14 mW |
| output frequency over the last 100 ns (12 × feedback) | 3.00001 GHz | |
| largest gap between the model and this run, of the first error | 1.90% (cycle 17) | ≤ 20% |
| CPU time of the 500 ns run | 12,423 s (8.28 s per output cycle, 467,312 points) | |

At ngspice's default charge tolerance the same run locked at +7.07 ps with a gap of 2.89% in 3530 CPU seconds and 126,522 points (recorded in commit dc59174), 8 ps late of the settling run of that time. With the tolerance the settling run settles at +1.934 ps in the sign-off of commit 89ee1df, so the whole loop lies 0.80 ps late of it, inside the 2 ps that the two-run form must hold; the control paces the ring's edges too, which is why the run takes 3.5 times the points.

![lock transient](../plots/lock_tt_500ns.png)

The plot (`doc/plots/lock_tt_500ns.png`, from the run above, schematic, tt, 25 °C) shows the phase error at every reference edge and VCTRL. The model (`coctile.loopmodel.Loop`, with this run's block parameters) follows the trajectory within 1.90% of the first error. With the detector's first drivers the same run gave −7.80 ps, 68.5 ns and 5.71% (commit 38a309c, 3356 CPU seconds), 0.4 ps from the settling run's −8.22 ps of that time. The power lies far under the architecture's 2.7 mW budget; the DAC's buffer is idle in this state.

## Not run

The following were not run, and no figure above stands for them.

- The single 800 ns run (`make loop-transistors`, `python3 -m benches.loop --corner tt --plot doc/plots/lock_tt_transistors.png`) was not run to its end, because it projects to about 112 CPU minutes at tt. The lock figures above come from the 500 ns run. The sign-off runs the specification's two-run form in its place (`doc/design/settling.md`), and `make` runs that form at tt.
- No whole-loop transistor run at ss or ff beyond the ten-cycle runs of the two-run form.
- The behavioural swaps after the PFD (pump and filter, oscillator, divider) were not run.
- No mismatch run of the loop; the loop bench with the wire of the ring, divider and detector doubled is in `doc/design/wire-load.md`.
