# Coctile

Coctile is a per-tile clock PLL for a many-core accelerator. It multiplies a 250 MHz reference by N = 6 to 12, so each tile clock hops between 1.5 and 3.0 GHz in 250 MHz steps. The loop is an integer-N, supply-regulated ring PLL on the ASAP7 predictive FinFET models at 0.70 V ±5% from −40 to 125 °C. It is a pre-layout design: every analog block is a hand-written SPICE subcircuit simulated in ngspice, with ideal resistors and capacitors that spread by ±20% over corners and 0.15 fF of wire load on every local net.

```
 ref ──►┌─────┐ up/dn ┌────┐        ┌─────┐ VREG ┌──────┐    ┌─────┐
        │ pfd ├──────►│ cp ├─VCTRL─►│ reg ├─────►│ ring ├───►│ buf ├──► clkout (1.5 to 3.0 GHz)
 fb ───►└──▲──┘       └──▲─┘   │    └─────┘  │   └──▲───┘    └──┬──┘
  ▲        │ rst    icp[4:0]  lf: R1, vc1, C1, C2  Cdec   band[2:0] │ clkdiv
  │        │                   │      │                           │
  │        │         ┌─────────┴──────┴─┐  tap  ┌─────┐           │
  │        │         │ dac: string and  ├──────►│ cmp │           │
  │        │         │ preset buffer    │       └─────┘           │
  │        │         └──────────────────┘                         │
  └────────┴──────────────────── div (TSPC 2/3 and counter) ◄─────┘
```

The phase-frequency detector drives a current-steering pump into a series R-C filter with a shunt ripple capacitor. A five-transistor amplifier and a PMOS pass device copy VCTRL onto the ring rail VREG. The four-stage pseudo-differential ring has an eight-band capacitor bank, the buffer shifts its swing to the full supply, and the divider closes the loop. A resistor-string DAC, hung from the 0.5 V reference input `vref` so that its codes do not move with the supply, presets the filter through its own buffer, and a StrongARM comparator compares VCTRL with the DAC's tap for the successive-approximation capture. The pump's bias is a weak-inversion core whose current rises with temperature as the ring's gain falls, so one pump code keeps the loop gain across the temperature range. A temperature sensor, the PTAT current of a weak-inversion core into a divider from `vref`, is switched onto the comparator's input in a slot of its own, so the SAR reads the temperature as a DAC code that does not depend on the running ratio. The control logic in `rtl/` calibrates band, DAC code and pump code for each ratio by cycle counting on one shared arithmetic unit, detects lock and loss of lock, flags drift, and runs hops and standby from its per-ratio table, with every flip-flop that standby does not need behind the kit's clock gate. In standby the regulator and the ring stop while the pump, its bias and dump follower, and the DAC stay on, so the wake waits 16 reference cycles on the rail and the ring alone (`doc/design/wake.md`). Each entry keeps its calibrated or written code and the temperature reading of that moment as references, and its code follows the temperature by a rule per ratio on the entry's code, band and reference reading, computed afresh from the references at every move of the reading (`doc/design/drift.md`).

## Results

Every figure below is from the schematic, that is transistor simulation in ngspice of the blocks in `blocks/`, or from the phase-domain model (`coctile/loopmodel.py`) fed by block runs of the schematic at the same corner, as its source column says. Jitter and phase noise are estimates from simulated impulse sensitivities and `.noise` densities, because ngspice devices are silent in transient. The rows of the specification that are not met or not built yet stand in `signoff/pending`. The datasheet (`doc/datasheet.md`) gives these figures by row and corner, with the pins, the operating conditions, the registers and the programming sequences.

| figure | value | specification | source | run |
|---|---|---|---|---|
| lowest frequency of the slowest band, worst point | 1.218 GHz (ff, 125 °C) | ≤ 1.5 GHz | schematic | ring bench at tt, ss and ff, −40 and 125 °C (`make ring-bench`) |
| highest frequency of the fastest band, worst point | 3.638 GHz (ss, 125 °C) | ≥ 3.0 GHz | schematic | the same |
| smallest overlap of adjacent bands, of the wider span | 50.9% (ss, 125 °C) | ≥ 10% | schematic | the same |
| worst aim margin, the band chosen at either temperature end held between DAC codes 6 and 58 at the other | 5.8 mV (tt) | > 0 | schematic | the same |
| Icp·Kvco at 3.0 GHz, 125 °C against −40 °C with one pump code, worst corner | −4.6% (ff, band 1, code 8) | within ±10%, the calibration's tolerance | schematic | `make gain-cp`, before the pump's sixteen-unit replica and the fixed diode current on the sink line (`doc/notes/cp-ff-matching.md`), not run again with them |
| pump UP/DN mismatch over the window, worst corner | 2.3% (ss, 125 °C) | ≤ 5% | schematic | `make bench-cp`, with the sixteen-unit replica (`doc/notes/cp-ff-matching.md`) |
| regulator f−3dB with the ring's current, worst corner | 88 MHz (ss, 125 °C, 0.32 V) | ≥ 70 MHz | schematic | `make hreg-reg` |
| DAC tap move with the supply at 0.665 and 0.735 V, 64 codes | 0.0027 LSB (ss), 0.0005 (tt, ff) | ≤ ¼ LSB | schematic | `make dac-supply` |
| first feedback edge after a release, farthest from its place over five release phases | 0.59 output cycle (ss), 0.55 (tt), 0.52 (ff) | within one output cycle | schematic | `python3 -m benches.div --corner C` (release part, `make div-release`) |
| loop bandwidth over the seven ratios, passive box, calibration tolerance and carried pump code | 6.23 to 9.84 MHz (ss −40 °C), 7.21 to 11.01 (ss 125 °C), 6.41 to 10.05 (tt −40 °C), 6.95 to 10.93 (tt 125 °C), 6.63 to 10.20 (ff −40 °C), 6.90 to 10.75 (ff 125 °C), 7.15 to 9.95 (tt 25 °C), with the loop's gain from the pump's weaker side | 5 to 12 MHz | model | model bench in the sign-off (`python3 -m benches.model`) |
| closed loop's −3 dB bandwidth from the reference and its peaking, at the cases of the lowest and highest crossover and the lowest margin | 12.25 to 20.56 MHz, 1.24 dB (ss 125 °C); 9.49 to 15.88 MHz, 1.91 dB (ss −40 °C); 9.80 to 16.19 MHz, 1.91 dB (tt −40 °C); 11.50 to 19.99 MHz, 1.22 dB (tt 125 °C); 10.17 to 16.94 MHz, 1.87 dB (ff −40 °C); 11.23 to 19.55 MHz, 1.04 dB (ff 125 °C); 11.37 to 16.78 MHz, 1.80 dB (tt 25 °C) | given beside the crossover, which the rows' bandwidth is | model | model bench in the sign-off (`closed_bw_min_mhz`, `closed_bw_max_mhz`, `closed_peaking_db`) |
| lowest phase margin, same spread | 56.5° (ss 125 °C), 61.5° (ss −40 °C), 61.7° (tt −40 °C), 58.7° (tt 125 °C), 62.0° (ff −40 °C), 58.6° (ff 125 °C), 61.8° (tt 25 °C) | ≥ 50° | model | the same |
| worst relock after a hop, 42 ordered pairs, tables from both temperature ends and a chain of 1,000 hops | 332 ns (tt −40 °C, table from 125 °C, N = 6 to 11), 256 ns (tt 125 °C), 308 ns (ss −40 and 125 °C), 280 and 268 ns (ff −40 and 125 °C), 264 ns (tt 25 °C) | ≤ 600 ns | model | the same; the hop's preset starts at worst 21 cycles after the request, where its target still owes its walk, as the logic bench reads it, and every preset of a table from the other end comes from the drift rule referred to the calibration, within 0.86 to 1.70 codes of its level (`rule_preset_error_codes`) and 2.60 codes over the chain's hops and wakes (`chain_preset_error_codes`, ss 125 °C) |
| random jitter 10 kHz to 100 MHz at 3.0 GHz, ss 125 °C, estimate | 3.25 ps rms (ring 2.07, R1 2.00, regulator 1.44, pump 0.41, divider 0.17, reference 0.07, buffer 0.07) | ≤ 5 ps (stretch 4 ps) | model | the same, at ss |
| bandwidth target of the loop-gain calibration | 8.5 MHz, the highest that holds 50° with 5.7° to spare at ss | | model | `make model-sweep` |
| ring ISF rms / dc at a stage output, ss 125 °C | 0.224 / 0.018 (p side), 0.225 / 0.018 (n side); twice the kick gives 1.018 of twice the shift | linear within 5% | schematic | `python3 -m benches.noise --corner ss` |
| lock time from a phase error, tt (ss, ff) | 88.5 ns (64.5, 160.5 ns), judged against the loop's lock point | ≤ 600 ns | schematic, settling run with behavioural ring, buffer and divider count, the divider's output stage on `fb`, on the loop decks' charge tolerance at an 8 ps largest step (ff at 7 ps from the start, the largest step between 4 and 8 ps that runs through and meets the halving rule, since its 8 ps run stops on a NaN at every node), ended 35 cycles after the model's lock time | loop bench in the sign-off (`python3 -m benches.settling`) |
| static phase error, tt (ss, ff) | 3.31 ps, feedback late (7.08 ps, 5.13 ps late) | ≤ 20 ps | schematic: the larger in magnitude of the loop's lock point (`benches/lock_point.sp`, `vc1` held with R1, C2 and every block on VCTRL, the temperature sensor's select among them, two delays at 8 ps that bracket the settling run's own error, the nearest again at 4 ps; +2.86, +1.32 and +5.13 ps) and an agreement run of the settling deck from its state, its drift extrapolated with the model's slow pole (+3.31 ps at tt, 0.45 ps late of the lock point, which the row takes there; +7.08 ps at ss, 5.76 ps late of it, which the row takes; +0.69 ps at ff, 4.44 ps early of it; both gaps over 2 ps are printed as findings, `static-agreement-gap`); a 50 nA leak onto VCTRL moved the row's figure at tt by +10.96 ps against 10.96 ps of I·Tref/Icp (`make lock-leak`'s two runs by hand before the sensor, `doc/design/settling.md`) | loop bench in the sign-off |
| power at 3.0 GHz in lock, tt (ss, ff) | 0.743 mW (0.650, 0.828 mW), the analog blocks, with the wire load on the top's nets between blocks; with the routed logic's 0.841 mW at tt, 1.58 mW | ≤ 14 mW | schematic, ten reference cycles with every block on transistors in the analog top (`blocks/coctile.sp`); the logic from the flow (OpenSTA at the typical Liberty, its default switching activity) | the same bench; flow bench in the sign-off |
| counts and correction in lock, tt, ss and ff | 12 output cycles in every reference cycle, correction of the right sign; the dump node within 0.39 mV of VCTRL at the release | `count_ok` and `correction_sign_ok` of 1, `dump_offset_at_release_mv` ≤ 5 mV (the configuration's rows `cycles_count`, `cycles_correction` and `pump_start`) | schematic, the same ten cycles and settling runs | the same bench |
| largest gap between model and transistors after a phase step, tt (ss, ff) | 7.94% (10.72%, 5.15%), of the initial error, the settling run's gap at every corner; the ten cycles' model starts from the ring's own frequency before the release, and their gaps are 3.42, 2.05 and 2.87%; the ten cycles run on ngspice's default charge tolerance, which the halving rule does not show converged (`cycles-tolerance`) | ≤ 20% | model against schematic | the same bench |
| whole loop on transistors for 500 ns, tt: lock time, static phase error, gap to the model | 72.5 ns, 2.74 ps feedback late, 1.9%; 0.80 ps late of the settling run in the sign-off of commit 89ee1df and 0.91 ps late of the present loop bench's lock point at tt, inside the 2 ps the two-run form must hold; run before the analog top and the pump's sixteen-unit replica, and not again since (7.07 ps and 8 ps late at ngspice's default charge tolerance, commit dc59174) | ≤ 600 ns, ≤ 20 ps, ≤ 20% | schematic, and model against schematic | `make model-transistors` on the loop decks' charge tolerance, by hand, 12,423 CPU seconds; not part of the sign-off |
| logic bench failures | 0 (Verilator lint, Icarus reset test with the divided clock stopped, 32 cocotb cases around the loop model and the ring's curves of every corner, among them STATUS polled in every cycle and every 100 cycles from reset, a TABLE write to the running entry, a read-modify-write across a move of the reading, a hop after a temperature move, a hop as a capture ends, a chain of 1,000 hops with standby entries, written-ratio wakes and temperature moves whose every preset lies within the drift rule's worst error, cold wakes after idling at N = 6 at tt, ss and ff, and the sensor's settling; the drift arithmetic bit for bit against `coctile.driftrule` at 416 points) | 0 | model | logic bench in the sign-off (`make logic-bench`) |
| loss of lock after a ±0.2 / ±1 / ±3% offset | 269 / 77 / 45 reference cycles | within 16 windows (512 cycles) | model | the same |
| reference spur, narrowband-FM sideband from the VREG ripple and Kvco, tt (ss, ff) | −72.9 dBc (−79.5, −66.6) | ≤ −32 dBc | schematic, pump, detector, filter and regulator loaded by the ring at the locked offset | spur bench in the sign-off (`python3 -m benches.spur`) |
| static phase error with pump and detector mismatch, 3σ over six fixed seeds, tt (ss, ff) | 13.18 ps (18.51, 14.58 ps): the loop's own static phase error plus each seed's shift of the lock equation; worst seed 2 at +9.74 ps at tt, +14.86 ps at ss and +10.98 ps at ff | ≤ 20 ps, held at every corner | schematic block runs through the model's lock equation, with the pump's sixteen-unit replica and its fixed diode current on the sink line (`doc/notes/cp-ff-matching.md`); at ss the loop's own figure is the agreement run's +7.08 ps (`static-agreement-gap`) | loop bench in the sign-off |
| comparator offset after the swapped conversions, 3σ, tt | 0.074 mV | ≤ 1 mV (architecture) | schematic | the same |
| regulator tracking, VREG − VCTRL, 3σ, tt | 7.49 mV | ≤ 10 mV (architecture) | schematic | the same |
| standby power, tt, codes held, reference running, analog blocks | 209.6 µW (pump, which stays on, 140.2, buffer 53.9, `ibias` input 7.0, comparator 4.0, `vref` input 2.9, temperature sensor 1.1, the rest 0.4); with the routed logic's 112.3 µW, 321.9 µW for the IP | ≤ 0.5 mW (stretch) | schematic | standby bench in the sign-off (`make standby-bench`, `doc/design/standby.md`) |
| standby entry on transistors from the logic bench's own sequence, tt, ss and ff | 12 of 12 comparator decisions as the RTL's, captured code 35 as the RTL's, at every corner; the detector in reset before the divider's reset with the pump kept on and no pump pulse after the reset's own edge, the regulator off after the divider's reset | `decisions_ok` and `order_ok` of 1 (the configuration's rows `standby_capture` and `standby_order`) | schematic, with the DAC, comparator, pump, filter and regulator on transistors | standby bench in the sign-off (`make standby-bench`, `doc/design/standby.md`) |
| held nodes over 100 µs of standby from the N = 12 entry's tap | within 0.3 mV at every point, the hot ones too, with the pump on and the DAC's buffer parked | | schematic | the model bench's short runs at every temperature end in the sign-off (`doc/design/wake.md`) |
| wake from settled standby on transistors, start-up from the regulator's enable | the ring starts without a kick and never latches at any point; `wake_startup_ns` of 12.6 (ff −40 °C) to 53.3 ns (ss −40 °C, the preset from code 58), the bias within 1% 15 to 25 ns after the enable, the rail 17 to 28 ns | inside the wake's 17 reference cycles (68 ns) to the release | schematic | the model bench's short runs in the sign-off (`doc/design/wake.md`) |
| relock from the wake request, 100 µs of standby, capture and wake each at either end of 0.665 to 0.735 V and at the point's own supply | 272 / 196 ns (tt −40 / 125 °C), 244 / 252 ns (ss), 220 / 204 ns (ff); the largest preset error that still relocks inside 300 ns 2.31 / 3.62, 1.44 / 2.56 and 4.00 / 4.00 codes (`wake_tolerance_codes`), beside the drift rule's 0.86 to 1.70 codes | ≤ 300 ns | model, from the wake's short runs on the schematic (held nodes and preset at each supply and from the window's far codes, start-up at the point's supply, the ring at the release level at each supply) | model bench in the sign-off, at every temperature end (`doc/design/model.md`) |
| the pump's dump node at the wake's release | 0.32 / 0.87 mV (tt −40 / 125 °C), 3.08 / 1.78 mV (ss), 0.01 / 1.40 mV (ff), the largest from the preset from code 58 at ss −40 °C | ≤ 5 mV (the configuration's row `wake_pump_start`) | schematic short runs | the same |
| routed logic's standby power, typical Liberty | 112.3 µW, with the clock gate's arc disabled in standby (280.8 µW before the gate, on the logic before the drift registers) | with the analog 209.6 µW, 321.9 µW against the plan's 300 µW and 0.5 mW (stretch) | flow (OpenSTA on the routed layout) | flow bench in the sign-off (`python3 -m benches.flow --threads 1`, `doc/design/flow.md`) |
| logic through the stock OpenROAD flow on asap7, 5% derate | setup 208.05 / 347.72 ps, hold 42.65 / 17.73 ps (slow / fast Liberty), 0 route violations; 6131 cells and 768 flip-flops with the drift registers (3779 and 484 before them), in a core of 50% at a placement density of 0.70 | ≥ 0 ps, 0 violations | flow (OpenSTA on the kit's Liberty) | flow bench in the sign-off, 25.84 CPU minutes on one thread (the flow 25.14, 26.5 minutes of wall time), with the global router's guides given a fifth of M2's tracks (`flow/fastroute.tcl`, `doc/notes/flow-route-time.md`), over the architecture's 20 (`flow-budget`) |
| layout fault `flow-divided-clock-units` | `setup_slack_slow_ps` = `setup_slack_fast_ps` = −498.62, the bench stopped after synthesis in 0.48 CPU minutes | a flow row fails | flow | the sign-off's fault check |
| every row with the wire of the ring, divider and detector doubled | met wherever the bench gives a figure at 1×; aim margin 5.8 to 18.7 mV at tt, range_high down by at most 98 MHz, hop 508 ns at ss | the rows' limits | schematic and model | `make wire-study` (`doc/design/wire-load.md`) |
| planted faults caught | 4 of 4: `logic-lock-slack` (`logic.failures` = 1), `jitter-regulator-tail` (`jitter_rms_ps` = 6.500 at ss 125 °C), `lock-pump-steering` (`bw_min_mhz` = 0.000 at tt 25 °C: the model bench reads the swapped UP side below zero at every pump level, so the loop has no gain; the closed loop's own catch, `lock_time_ns` = 640.51 at tt in the sign-off of commit 56bdb67, stays `make lock-fault` by hand), `flow-divided-clock-units` (`setup_slack_slow_ps` = −498.62) | | model, schematic and flow | the sign-off's fault check (`taskset -c 0,1 /usr/bin/time bash .ci/run` on a clean clone of commit d63e7f2) |

The rows above are from the sign-off of commit d63e7f2 (`taskset -c 0,1 /usr/bin/time bash .ci/run` on a clean clone) but where a row names its own run; the ring, spur, mismatch and bandwidth rows printed the same figures there as in the sign-off of commit fc02766. The loop rows come from its loop points at each corner's own temperature, with the detector's outputs sized for the pump's switch array (`doc/design/pfd.md`), the pump started from its operating point, `ibias` fed through 10 MΩ and 100 fF in every deck but the regulator's ac deck (`loop-regulator-fit`), the settling run's `fb` from the divider's own output stage, the settling run on the loop decks' charge tolerance of 1e-18 C at an 8 ps largest step, which holds the lock point within 0.07 ps of its converged value (`doc/notes/loop-lock-point-step.md`; at ff at 7 ps from the start, since its 8 ps run stopped on a NaN at every node in the sign-off of commit 792cb60, and 7 ps is the largest step above 4 ps that runs through and meets the halving rule, `doc/notes/loop-settling-ff-stop.md`), ended 35 cycles after the model's lock time with the loop's own lock point as the settled value and the agreement run from its state, the ten cycles in the analog top (`blocks/coctile.sp`) with 0.15 fF on each of its 14 nets between blocks, their model started from the ring's own frequency before the release, and at ff at 3 ps (`doc/design/settling.md`), and the pump with its sixteen-unit replica and the fixed diode current on the sink line (`doc/notes/cp-ff-matching.md`). The model rows are held at both temperature ends of every corner and at tt 25 °C, seven points, and the jitter at ss 125 °C; the loop's gain is taken from the pump's weaker side, which moved the bandwidth and margin figures of the sign-off of commit 56bdb67 by at most 0.04 MHz and 0.1°. Every figure of a sign-off run is in `build/signoff/coctile/spec/values.csv` after `make test`.

The committed plots are the tuning curves at tt (`doc/plots/tuning_tt.png`, `make tuning-plot`, schematic), the lock transient of the 500 ns run with every block on transistors (`doc/plots/lock_tt_500ns.png`, `make model-transistors`, schematic), the ring's ISF at ss (`doc/plots/isf_ss.png`, schematic), the routed logic (`doc/plots/logic_layout.png`, `make flow-plot`, from the flow's GDS), and the closed-loop phase noise by source and the jitter against the bandwidth target at ss (`doc/plots/phase_noise_ss.png` and `doc/plots/jitter_bandwidth.png`, `make model-sweep`, model estimates). `make` writes the settling run's lock transient to `doc/plots/lock_tt.png`, which is not committed.

## Run time

The sign-off runs one point per core. CPU minutes a point, from the benches' own timing lines in the sign-off's logs (`taskset -c 0,1 /usr/bin/time bash .ci/run` on a clean clone of commit d63e7f2, two cores of an otherwise idle machine), against the architecture's CPU table:

| bench | points | CPU minutes a point in the sign-off | architecture's line |
|---|---|---|---|
| `loop` | tt, ss, ff | 15.24 (tt), 13.74 (ss), 21.33 (ff), the seeded copies, the lock point and the agreement run included; the settling run 243, 206 and 405 CPU seconds (ff at 7 ps from the start); the ten cycles 313, 306 and 439 (ff at 3 ps); the lock point's three runs 159, 127 and 189 and the agreement run 69, 58 and 73 | 19 |
| `model` | seven: each corner at −40 and 125 °C, and tt at 25 °C | 0.99 at tt 25 °C; 3.80 to 5.02 at a temperature end with the wake's short runs at the point's supply and the range's ends, the ring at each supply, the sensor's readings, the chain of 1,000 hops and the wake's tolerance, its runs two at a time; 6.65 at ss 125 °C, whose impulse and noise runs run in a process of their own | 3; 8; 10 at ss 125 °C |
| `ring` | each corner at −40 and 125 °C | 1.14, 1.14 and 0.99 at the −40 °C points of tt, ss and ff, which run both temperature ends; 0.64, 0.62 and 0.50 at the 125 °C points, which run their own end; the ngspice runs alone | 4 |
| `spur` | tt, ss, ff | 1.26, 1.00 and 1.02 | 3.5 |
| `mismatch` | tt, six seeds, the comparator and regulator rows | 2.16 | 3.5 |
| `standby` | tt, ss, ff | 3.49 (tt, with the power run), 2.14 (ss), 2.96 (ff) | 6 |
| `logic` | one | 2.18 (`logic-budget`) | 2 |
| `flow` | one, on one thread | 25.84 (the flow 25.14), 26.5 minutes of wall time (`flow-budget`) | 20 |
| faults | `logic-lock-slack` (logic bench, 2.12), `jitter-regulator-tail` (model bench at ss 125 °C, 8.52, with its runs two at a time), `lock-pump-steering` (model bench at tt 25 °C, 1.35: the pump without gain stops the bench after its pump runs with `bw_min_mhz` = 0), `flow-divided-clock-units` (flow bench, 0.48, stopped after synthesis) | logic 2, jitter 12, pump 3, layout 1 |

The CPU minutes are those the benches print (`cpu_minutes` of the loop, flow, standby and mismatch benches, `cpu_simulation_s` and `cpu_model_s` of the model bench, `ngspice_cpu_minutes` of the ring bench, `bench_cpu_min` of the spur bench, `cpu:` of the logic bench) in `build/signoff/coctile/spec/` and `build/signoff/coctile/faults/`. Each ngspice run's CPU is its own process's, reaped by `os.wait4`, and a bench's total is its runs' sum and its own Python (`doc/notes/measure-run-cpu.md`). The points sum to 126.1 CPU minutes and the faults to 12.5. The whole run took 79.3 minutes of wall time and 141.0 CPU minutes by `/usr/bin/time` (user 8382.3 s, system 79.1 s), the sign-off's points 70.6 minutes of it and the faults 6.8; it ended `SIGNOFF PASS` with 1010 tests passed, 34 of 34 spec items met and the four faults caught. That is inside the 110 minutes that keep a machine of two cores inside CI's 120 with a margin; the sign-off of commit 333c5ea took 81.1 minutes and 148.0 CPU minutes. The same points took up to a third more or less CPU from one run to the next on this machine (the ten cycles' 13,712 points at tt 298.1, 438.7 and 326.9 CPU seconds in the sign-offs of commits 0cccfb6, fc02766 and 333c5ea), so the lines near their budget stay open (`loop-budget`, `flow-budget`, `logic-budget`).

`make`, the loop bench at tt, takes about 15 CPU minutes by hand and about 12 minutes of wall time with its runs side by side (`python3 -m benches.settling --corner tt`).

## Running it

The project needs ngspice 45 with the OSDI BSIM-CMG model, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog 13 and Verilator 5, OpenROAD-flow-scripts in `$FLOW_HOME` with OpenROAD and Yosys for the logic's flow, Python 3.11 with NumPy, SciPy, matplotlib, pytest and cocotb (`requirements.txt`), GNU make, and the sign-off command `signoff`. `signoff` is the project's sign-off: `signoff run signoff/coctile.toml` runs every bench at the corners of the locked limits file and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | installs the Python packages, runs the loop bench at the typical corner, prints its figures and writes `doc/plots/lock_tt.png` |
| `make test` | runs the project's own tests, prints `signoff/pending`, then `signoff run signoff/coctile.toml` whole |

`.ci/run` installs what it uses and calls `make test`. Longer sweeps and the design-review runs are make targets whose results are recorded in the design records: `make ring-bench`, `make bench-cp`, `make bench-pfd`, `make bench-div`, `make review-dac`, `make review-reg`, `make review-release`, `make review-timing`, `make tables`, `make gain-cp`, `make hreg-reg`, `make dac-supply`, `make div-release`, `make noise-bench`, `make model-sweep`, `make model-parameters`, `make logic-bench`, `make logic-fault`, `make noise-fault`, `make lock-fault`, `make lock-point`, `make lock-leak`, `make pump-fault`, `make spur-bench`, `make mismatch-bench`, `make mismatch-settling`, `make mismatch-pump-shares`, `make wire-study`, `make standby-sequence`, `make standby-bench`, `make wake-bench`, `make wake-through` (`WAKE_CORNER` and `WAKE_TEMP` name the point), `make flow-bench`, `make flow-plot`, `make flow-fault`, `make tsense-bench`, `make tsense-read`, `make slope-rule`, `make slope-levels`. `make wire-study` runs the ring, model, loop and spur benches at every point where a row is held, once as signed off and once with the wire load of the ring, divider and detector doubled, about 100 CPU minutes a scale, and writes the table of `doc/design/wire-load.md` and `doc/plots/tuning_tt_wire2x.png`.

## Repository

| path | contents |
|---|---|
| `blocks/` | the ten blocks, one subcircuit a file: `pfd`, `cp`, `lf`, `reg`, `ring`, `buf`, `div`, `dac`, `cmp`, `tsense`, and the analog top `coctile` |
| `tables/` | gm/ID and inverter-delay tables swept from the kit's models, with their generator, and the drift rule's levels and constants, generated by `benches/slopes.py` |
| `benches/` | ngspice decks and the scripts that run them, including the signed-off `ring`, `loop`, `model`, `spur`, `mismatch`, `standby`, `logic` and `flow` benches (`benches/flow.py` for the flow), the held-node and wake benches (`benches/wake.py`) and the wire-load study (`benches/wire.py`) |
| `coctile/` | the ngspice runner, corners, measurements, plots, the phase-domain model (`loopmodel.py`), the noise analysis (`noise.py`) and the logic bench's plant (`plant.py`) |
| `rtl/` | the control logic in SystemVerilog, top `coctile_logic` |
| `tests/` | tests of every measurement and of the model, the logic's cocotb bench (`tests/logic/`), the planted faults (`tests/faults/`), with their inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the open items |
| `flow/` | the logic's design configuration, constraints and Tcl hooks for the kit's stock OpenROAD flow, and the layout plot's script |
| `doc/datasheet.md` | the datasheet: pins, operating conditions, registers, programming sequences, every row by corner, and the plots |
| `doc/design/` | a design record for each block and for the loop |
| `doc/design_review.rst` | the findings of the design review and the run that covers each |
| `doc/notes/` | one note for each design failure met, with its cause and fix |
