# Ring oscillator

The ring is four pseudo-differential stages on the regulated rail VREG. Each stage holds two main inverters, one for each phase, and a latch of two smaller inverters between the stage's two outputs that keeps them complementary. The first stage takes its inputs crossed from the last, which gives the one net inversion that the differential loop needs. Every stage output carries a 3-bit binary capacitor bank. Frequency is set coarsely by the band code and finely by VREG, which the regulator copies from VCTRL.

| port | direction | function |
|---|---|---|
| `vreg` | supply | regulated rail, 0.32 to 0.46 V over the control window |
| `band0`, `band1`, `band2` | in | band code from the logic, full-supply levels (0 / vdd) |
| `outp`, `outn` | out | last-stage outputs, 0 to VREG, to the buffer |
| `vss` | supply | ground |

## Band code

Bit k high connects 2^k unit capacitors (8 fF each, scaled by `cscale`) on every one of the eight stage outputs. Band code 0 is therefore the fastest band and code 7 the slowest, with 56 fF added on every output. Each capacitor hangs from its output and is switched to ground at its bottom plate by an LVT NMOS whose gate is the band bit itself, so the switch sees the full supply on its gate whatever the ring swing. A switched-off capacitor floats in series with the small junction of its switch.

## Sizing

| device | flavour | nfin | l | reason |
|---|---|---|---|---|
| main inverter, n and p | slvt | 64 | 84 nm | SLVT spreads least near threshold: the inverter delay at 0.32 V spans 7.2 to 7.9 ps over tt, ss and ff against 14 to 19 ps for LVT (`tables/delay_tt.csv`, `_ss`, `_ff`). Four times the minimum length lowers flicker and puts the fastest band near 4.1 GHz at 0.43 V (tt), above the 3.0 GHz that the slow hot corner needs. |
| latch inverter, n and p | slvt | 40 | 84 nm | 5/8 of the main inverter. At 3/8 the ring's common mode latched up at 125 °C (see the note on common-mode latch-up). |
| bank switch, unit | lvt | 4 | 21 nm | About 1.7 kΩ at full gate drive (`tables/gmid_tt.csv`), so the unit's r·c is 14 ps against a 40 ps stage delay at 3 GHz. The 2- and 4-unit switches scale with their capacitors. |
| bank capacitor, unit | ideal | | | 8 fF × `cscale`. It sets the ratio between the fastest and the slowest band near 3, enough for the corner spread of 1.5 to 3.0 GHz. |

The device count was scaled so that the ring draws about 0.6 mA at 3 GHz (0.26 mW at tt). That is well inside the 1.0 mW budget, and the extra current lowers thermal phase noise, since width scales current and capacitance together and leaves the frequency unchanged.

## Bench

The ring bench (`python3 -m benches.ring --corner C --temp T`, deck `benches/ring_tuning.sp`) runs the blocks that set the ring's frequency, each with its real neighbours, one band at one VCTRL level a run.

| net | source or load in the bench |
|---|---|
| `vctrl` | the level through 100 Ω × `rscale`, as the preset buffer holds it, with the loop filter `lf` on it |
| `vbn` | the 10 µA `ibias` input through the pump's 2 kΩ line into a copy of the pump's bias diode, with its 0.1 pF of decoupling (0.25 pF in the six points' runs below, as the pump had it then; the run at tt −40 °C under the sign-off command, with 0.1 pF, printed the same figures) |
| `band0` to `band2` | static logic levels (0 or vdd) through 1 kΩ |
| `clkout` | the input of a kit `BUFx12f_ASAP7_75t_R` and 10 fF of wire |
| `clkdiv` | the divider `div` at N = 12, held in reset, with its static pins through 1 kΩ from its own supply and 1 fF on `fb` |

The divider is held in reset, as in the loop-gain calibration, because a counting divider stops trap integration at steps above 4 ps. Its clock gates load `clkdiv` the same either way: at tt 25 °C, band 0, 0.39 V the ring ran at 3.54946 GHz held and 3.54949 GHz counting (see the note on the divider as the buffer's load). Its supply rises over the first 0.2 ns, after the operating point.

Each run starts from its operating point with one ring stage kicked, the first run at a corner and temperature giving the later ones their starting guess, and measures the frequency at `clkout` over three cycles from one cycle after the start, with trap integration. The largest step is 1/50 of the cycle and at most 5 ps, which the buffer's full-supply edges into the divider need (see the note on the bench's time step). A run whose two halves differ by more than 1%, or whose clock lies outside the frequency that sized it, is repeated once and fails if it misses again.

At each point the bench runs the point's own temperature and the opposite end of the range:

| runs | for |
|---|---|
| every band at 0.32 and 0.46 V, own temperature | f_min, f_max and overlap |
| 0.39 V, own temperature, for the bands that a line through the window ends puts nearest mid-window for a target, their neighbours and any band that the choice still leaves open | aim rule |
| 0.32, 0.39 and 0.46 V at the opposite end, for the bands chosen at the own end, their neighbours and any band that the choice at that end leaves open | aim rule |

Between the levels each curve is the quadratic through its three runs. Against the earlier five-level run at tt 25 °C, the quadratic through 0.32, 0.39 and 0.46 V meets the 0.35 and 0.43 V points within 1.1 mV, up to 0.7 mV of which is the rounding of that table.

| figure | definition |
|---|---|
| `f_min_ghz` | lowest frequency of any band at 0.32 V, own temperature |
| `f_max_ghz` | highest frequency of any band at 0.46 V, own temperature |
| `overlap_min_pct` | smallest overlap of adjacent bands over the control window, as a share of the wider band's span, own temperature |
| `aim_margin_mv` | for each target of 1.50 to 3.00 GHz in 250 MHz steps and each temperature end, the band whose level for the target lies nearest 0.39 V is chosen at that end; the figure is the worst over targets and both ends of the smaller of the level's distance inside the aim window (0.35 to 0.43 V) there and the same band's level's distance inside DAC codes 6 to 58 (0.3333 to 0.4489 V, the DAC's taps) at the other end |
| `aim_margin_cold_chosen_mv`, `aim_margin_hot_chosen_mv` | the same with the band chosen at −40 °C, or at 125 °C, alone |
| `kvco_at_3ghz_ghz_per_v`, `kvco_at_3ghz_other_ghz_per_v` | slope at 3.0 GHz of the band chosen for 3.0 GHz at the own temperature, at the own end and at the other |
| `kvco_at_3ghz_cold_to_hot` | the ratio of those two, the −40 °C slope over the 125 °C one |

The code window is that of the DAC's taps, 0.32 V + k · 0.14 V / 63, so code 58 is 0.4489 V.

## Results

Every figure below is from the schematic, that is transistor simulation in ngspice. Each line is one run of `python3 -m benches.ring --corner C --temp T` (`make ring-bench` runs all six), which also runs the opposite temperature end.

| corner | supply | temperature | f_min (GHz) | f_max (GHz) | overlap_min (%) | aim_margin (mV) | chosen at −40 °C (mV) | chosen at 125 °C (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.70 V | -40 °C | 0.681 | 5.163 | 69.8 | 6.1 | 6.1 | 13.7 |
| tt | 0.70 V | 125 °C | 0.877 | 3.970 | 59.2 | 6.1 | 6.1 | 13.7 |
| ss | 0.665 V | -40 °C | 0.467 | 4.706 | 63.6 | 10.6 | 10.6 | 17.1 |
| ss | 0.665 V | 125 °C | 0.621 | 3.638 | 51.0 | 10.6 | 10.6 | 17.1 |
| ff | 0.735 V | -40 °C | 0.988 | 5.545 | 77.3 | 10.7 | 13.1 | 10.7 |
| ff | 0.735 V | 125 °C | 1.219 | 4.234 | 69.0 | 10.7 | 13.1 | 10.7 |

The specification's rows ask for f_min at most 1.5 GHz, f_max at least 3.0 GHz and an overlap of at least 10%, at every corner and both temperature ends, and every point meets them. The project also asks for a positive aim margin under the two-temperature rule, and every corner has one. The two points of a corner print the same margin, since each runs both ends and the runs that the rule uses are the same decks. The tightest is 6.1 mV at tt: 2.75 GHz, chosen at −40 °C in band 2 at 0.405 V, needs 0.443 V at 125 °C, 6.1 mV below code 58. At ss the same rule leaves 10.6 mV (2.25 GHz, band 2, 0.409 V cold and 0.438 V hot), and at ff 10.7 mV (1.50 GHz in band 7, 0.361 V at 125 °C and 0.363 V at −40 °C).

Gain at 3.0 GHz, in the band chosen for 3.0 GHz at the point's own temperature, at both ends (the same runs):

| corner | temperature | band at 3.0 GHz | VCTRL here (V) | VCTRL at the other end (V) | Kvco here (GHz/V) | Kvco at the other end (GHz/V) | −40 °C over 125 °C |
|---|---|---|---|---|---|---|---|
| tt | -40 °C | 1 | 0.386 | 0.419 | 18.2 | 9.5 | 1.92 |
| tt | 125 °C | 0 | 0.364 | 0.349 | 10.6 | 21.1 | 1.99 |
| ss | -40 °C | 0 | 0.366 | 0.392 | 19.2 | 9.8 | 1.96 |
| ss | 125 °C | 0 | 0.392 | 0.366 | 9.8 | 19.2 | 1.96 |
| ff | -40 °C | 2 | 0.384 | 0.419 | 18.0 | 9.3 | 1.93 |
| ff | 125 °C | 1 | 0.381 | 0.360 | 10.2 | 20.2 | 1.98 |

Kvco at 3.0 GHz is 1.9 to 2.0 times higher at −40 °C than at 125 °C for the same band, while the level of a chosen band for a target moves by −2 to +38 mV from −40 °C to 125 °C. The bench then takes the pump code that the loop-gain calibration would choose at the point's own temperature for its bandwidth target at N = 12 (`coctile.loopmodel.pump_code` and `TARGET_BANDWIDTH_HZ`, which was 7.5 MHz for the six runs below and is 8.5 MHz since; the codes below are those for 7.5 MHz, from this Kvco, the pump's unit current at code 16 and R1 = 2.5 kΩ × `rscale`), reads the pump's UP and DN currents at that code at both ends from the pump bench (`benches.cp.pump_currents`, at the band's level for 3.0 GHz at each end, the mean of UP and DN), and prints Icp·Kvco at both ends with the code carried:

| corner | temperature | pump code | Icp here (µA) | Icp at the other end (µA) | Icp·Kvco at −40 °C (µA·GHz/V) | Icp·Kvco at 125 °C (µA·GHz/V) | −40 °C over 125 °C |
|---|---|---|---|---|---|---|---|
| tt | -40 °C | 8 | 11.79 | 23.05 | 215 | 219 | 0.981 |
| tt | 125 °C | 7 | 20.00 | 10.22 | 216 | 212 | 1.018 |
| ss | -40 °C | 9 | 10.31 | 20.55 | 198 | 201 | 0.984 |
| ss | 125 °C | 8 | 18.26 | 9.16 | 176 | 178 | 0.985 |
| ff | -40 °C | 8 | 15.76 | 30.08 | 284 | 281 | 1.013 |
| ff | 125 °C | 7 | 26.19 | 13.71 | 277 | 268 | 1.035 |

The −40 °C product is 0.98 to 1.035 times the 125 °C one at every corner, inside the calibration's ±10%, because the pump's bias current rises with temperature as the ring's gain falls. The pump currents come from the pump bench as its files stood when each run reached them, read through its interface. The pump's follower and the decoupling of its `vbn` have changed since, and the six points were not run again after that, except the tt −40 °C point under the sign-off command below.

Frequency at `clkout` in GHz, tt, 0.70 V, −40 °C (`python3 -m benches.ring --corner tt --temp -40`, the point's own runs):

| band | 0.32 V | 0.39 V | 0.46 V |
|---|---|---|---|
| 0 | 2.385 | 3.849 | 5.163 |
| 1 | 1.782 | 3.073 | 4.325 |
| 2 | 1.407 | 2.516 | 3.638 |
| 3 | 1.164 | 2.124 | 3.124 |
| 4 | 0.986 | 1.824 | 2.709 |
| 5 | 0.859 | 1.604 | 2.401 |
| 6 | 0.759 | 1.429 | 2.147 |
| 7 | 0.681 | 1.290 | 1.946 |

The same at 125 °C (`python3 -m benches.ring --corner tt --temp 125`; band 7 at 0.39 V is not needed by that point and was run only as the opposite end of the −40 °C point, at 1.248 GHz):

| band | 0.32 V | 0.39 V | 0.46 V |
|---|---|---|---|
| 0 | 2.527 | 3.275 | 3.970 |
| 1 | 2.027 | 2.720 | 3.382 |
| 2 | 1.672 | 2.292 | 2.898 |
| 3 | 1.422 | 1.974 | 2.525 |
| 4 | 1.228 | 1.721 | 2.216 |
| 5 | 1.085 | 1.530 | 1.981 |
| 6 | 0.969 | 1.374 | 1.785 |
| 7 | 0.877 | not run | 1.626 |

The tuning curves at tt 25 °C are in `doc/plots/tuning_tt.png` (`make tuning-plot`, that is `python3 -m benches.ring --corner tt --plot doc/plots/tuning_tt.png`, schematic), with DAC codes 6 and 58 dotted. The same run gives 0.760 GHz, 4.544 GHz and 65.6% at 25 °C, where the bench with a copy of the divider's clock gates and no filter on VCTRL gave 0.76 GHz, 4.54 GHz and 65%, and band 0 runs at 2.462, 3.551 and 4.544 GHz at 0.32, 0.39 and 0.46 V against 2.47, 3.55 and 4.54 GHz then. Band 7 was run at the window ends alone there, so its line is straight.

Power at 3.0 GHz in the band chosen for it, interpolated between the runs (pass-device current times VREG, which includes the regulator's standing load):

| corner | temperature | ring (mW) | buffer (mW) | divider, held in reset (mW) | duty cycle at clkout (%) |
|---|---|---|---|---|---|
| tt | -40 °C | 0.224 | 0.034 | 0.0025 | 47.9 to 49.6 |
| tt | 125 °C | 0.194 | 0.038 | 0.0033 | 48.0 to 49.2 |
| ss | -40 °C | 0.153 | 0.031 | 0.0021 | 47.9 to 49.6 |
| ss | 125 °C | 0.202 | 0.033 | 0.0026 | 47.8 to 49.2 |
| ff | -40 °C | 0.268 | 0.038 | 0.0031 | 48.0 to 49.6 |
| ff | 125 °C | 0.273 | 0.046 | 0.0042 | 48.2 to 49.3 |

## Under the sign-off command

In a copy of the tree whose `signoff/coctile.toml` gives the ring bench the cells `lf`, `reg`, `ring`, `buf`, `div`, `cp` and `BUFx12f_ASAP7_75t_R`, `signoff sim signoff/coctile.toml ring --corner tt --at temp=-40` ran the bench at tt −40 °C with the deck as it is now (0.1 pF on `vbn`). It printed the same f_min (0.680762 GHz), f_max (5.16252 GHz), overlap (69.8435%), aim margin (6.1397 mV) and Kvco (18.193 and 9.491 GHz/V) as the run by hand, and held all three rows as met on the schematic. With the pump bench as it is now and the 8.5 MHz target, it chose pump code 10 and printed Icp·Kvco of 268 and 274 µA·GHz/V at −40 °C and 125 °C (0.980). It took 11.7 ngspice CPU minutes. The pump bench runs `cp` inside the ring bench's command, so the ring bench's cell list must hold `cp`; without it the pump's deck found no `cp` subcircuit and the bench stopped.

## Run time

The bench's ngspice CPU time at each point, as it prints it (`ngspice_cpu_minutes`, which includes the pump bench's current runs), from the runs above, two points at a time on an 8-core machine that was running five to seven other simulations:

| corner | temperature | runs | repeated | ngspice CPU minutes |
|---|---|---|---|---|
| tt | -40 °C | 48 | 0 | 11.2 |
| tt | 125 °C | 47 | 0 | 10.9 |
| ss | -40 °C | 37 | 0 | 8.9 |
| ss | 125 °C | 36 | 0 | 8.1 |
| ff | -40 °C | 47 | 7 | 9.9 |
| ff | 125 °C | 48 | 6 | 10.0 |

The repeated runs at ff are runs at −40 °C that stopped at 5 ps and were repeated at 4 ps. Every point takes 8 to 11 CPU minutes, against the 5 minutes that the architecture's CPU table gives the ring bench. The divider is the cause. It adds 252 transistors to the 148 of the regulator, ring, buffer and tile load, and each Newton iteration, which costs about 5.5 ms here, rose about 3.3 times against the same deck with the copy of the divider's clock gates (1.65 ms, measured on the same machine under the same load). It also caps the step at 5 ps, so below about 4 GHz a run takes more than 50 steps a cycle, up to 430 at 0.47 GHz, and the 0.32 V runs take over 40% of the time. Without the divider the same runs would take an estimated 3 CPU minutes a point. The run count is already at what the figures need: a point runs 36 to 48 of the 48 band and level runs that both ends could take, and each run is about five cycles from its operating point.

## Tests

`make test-ring` runs `tests/test_ring_measure.py`, which runs no simulation.

| check | known answer |
|---|---|
| quadratic fit, level and slope on a parabola | the parabola's root and slope to 1e-9 |
| falling, folded, garbled or one-sample curve | raises |
| band choice, the nearer band first and last | the band whose level is nearer 0.39 V |
| a band left out beside the nearest one | raises, and names that band as needed |
| no temperature move | 40 mV, set by the aim window |
| fast band chosen at 125 °C at 0.365 V, needing 0.34 V at −40 °C | 6.7 mV above code 6, in either order of the ends |
| the same at 0.33 V | −3.3 mV, a negative margin, while each end alone passes |
| one band moved 20 mV, targets in both orders | the same worst target either way |
| a target beyond every band, or the chosen band missing at the other end | minus infinity, or raises |
| unequal band counts, an empty window, no targets, a NaN | raises |
| four edges with a first cycle 6% long | raises as not settled |

Each of nine one-line faults planted in a copy of `coctile/ringmeasure.py` (the aim window's edge for the code window's, the best of the two ends for the worst, the farthest band for the nearest, a factor of 10 in millivolts, the choosing end's distance left out, the chosen band read back at its own end, one neighbour checked, a line for the quadratic, a shifted first half) made at least one test fail. That check is not kept in the tree.

## Interface

| item | value |
|---|---|
| current through the pass device (ring and the regulator's standing load) | 0.32 to 1.19 mA over every run of the six points |
| VREG error against VCTRL in this bench | within 4.8 mV at every run |
| Kvco at 3.0 GHz | 9.3 to 21.1 GHz/V over the six points and both ends (see above) |
| start-up | each run starts with stage 1's `p1` kicked to 0 V; during design, a start with both outputs of stage 1 at 0 V (no differential kick) oscillated in band 0 at tt 25 °C and at ss and ff at both temperature ends |

The loop budget started from 8 GHz/V, and the measured gain at 3.0 GHz is up to 2.6 times that, which the loop-gain calibration must absorb through the pump code.

## Not run

No phase-noise or jitter estimate, mismatch run or doubled-wire-load run has been made for the ring in this bench. The bench runs the divider held in reset, not counting, for the reason above.
