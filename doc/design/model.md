# Phase-domain model

The model (`coctile/loopmodel.py`) is the loop in the phase domain, in NumPy and SciPy, with every parameter taken from block simulations at the corner in hand. It has three parts: the open loop G(s), from which the bandwidth and phase margin follow; a cycle-by-cycle time-domain loop, which the hop figures, the logic's bench and the loop bench's comparison run; and the noise transfers, which weight the noise part's sources into jitter. The `model` bench (`benches/model.py`) makes the block runs, builds the parameters and prints the specification's model rows.

## Parameters

`Parameters` holds one corner at one temperature in SI units. `to_json` and `from_json` write and read it. A file with a missing, unknown or garbled field is refused.

| field | meaning | taken from |
|---|---|---|
| `corner`, `temp` | corner name, °C | the point |
| `fref` | 250 MHz | |
| `bands` | for each band code 0 to 7, the coefficients (highest power first) of the output frequency against VCTRL, or null for a band not measured | `benches.ring.curves` at the taps of DAC codes 13, 32 and 51, a quadratic through the three |
| `icp_unit`, `icp_mismatch` | pump current per code and (Iup − Idn)/I at 0.39 V | `benches.cp.pump_currents` at code 12 |
| `pump_curve` | rows of VCTRL, UP and DN current per code at 0.32, 0.39 and 0.46 V, interpolated between; at the opposite temperature end 0.39 V and the window end or ends that its loop-gain reading reaches | the same, with a side that gives no current or current of the wrong sign read as it is (see the model bench) |
| `r1`, `c1`, `c2` | filter values at the corner's `rscale` and `cscale` | the `lf` block |
| `hreg_poles_hz` | the regulator's closed-loop real poles, unity gain at dc | `benches.reg.hreg` at 0.19 mA of load and 0.39 V; where its two-pole fit fails, the real pole that follows the phase of the same ac deck up to 25 MHz |
| `dac_zero`, `dac_lsb` | tap of code k is `dac_zero + k · dac_lsb` | `benches.dac.tap` |
| `comparator_offset` | offset of the comparator, which the SAR's swapped conversions cancel | 0 (see Not run) |
| `release_delay` | first feedback edge after a release, less N output cycles | `benches.div.release_delay` at N = 12 |
| `pfd_reset` | width of the PFD's reset pulse, both outputs on | `benches/pfd_coincident.sp`, the mean UP and DN width at a coincident pair of edges, the outputs on the pump's switch array at code 31 |
| `temperature_reading` | the temperature sensor's voltage as a continuous DAC code, or null where it was not measured (a file without it loads so) | `benches.tsense.reading` at the corner's supply |

The load of 0.19 mA is the ring's lowest rail current over the window at any corner (regulator design record), where the regulator's poles are lowest. The rail capacitor's series resistor puts a zero near the regulator's pole, so no set of real poles follows the response in magnitude at every corner, while the loop's margin needs only its phase up to about twice the highest bandwidth. The other temperature end's parameters serve only its calibration and the temperature move, in which no release happens, so they borrow this end's `release_delay` and `pfd_reset`.

## Open loop

G(s) = (Icp / 2π) · Z(s) · Hreg(s) · (2π Kvco / s) · (1 / N) · e^(−s Tref / 2)

with Z(s) the impedance of R1 in series with C1, shunted by C2, and Hreg(s) the product of the regulator's measured poles. `coctile/loopcalc.py` keeps the architecture's first open-loop check with a two-pole regulator, which the behavioural deck uses. Kvco is the local slope of the band's curve at the level where the band runs at N × 250 MHz, and Icp the weaker of UP and DN at that level. In lock the PFD's reset pulse holds both sides on together, and the weaker side's pulse lengthens until its charge balances the stronger's, so a small phase error moves that pulse alone and the loop's gain is the weaker side's current. The bandwidth is the first unity crossing of |G| and the phase margin is 180° plus the phase there, summed term by term so that it never wraps. At tt 25 °C, where the two sides lie 0.14% apart at mid-window, taking the weaker side in place of the mean moved `bw_min_mhz` from 7.153 to 7.149 MHz, `bw_max_mhz` from 9.959 to 9.954 MHz, `closed_bw_min_mhz` from 11.379 to 11.369 MHz and `closed_bw_max_mhz` from 16.789 to 16.777 MHz, and left `pm_min_deg` at 61.77°, `closed_peaking_db` at 1.80 and `hop_relock_ns` at 200.0 (`python3 -m benches.model --corner tt` before and after, the same schematic block runs, model figures). With the change, `signoff sim signoff/coctile.toml model --corner tt` (schematic block runs, model figures, one point at a time, 30.1 CPU minutes for the three points) met every bandwidth, margin and hop row at tt: 6.412 to 10.047 MHz and 61.65° at −40 °C, 6.950 to 10.926 MHz and 58.66° at 125 °C, 7.149 to 9.954 MHz and 61.77° at 25 °C, `hop_relock_ns` 416, 380 and 200; `wake_relock_ns` of 476 and 440 ns at the two ends missed its row as in the sign-off of commit 56bdb67 (`coctile:spec:wake_relock` in `signoff/pending`). The noise transfers take the same Icp, so the jitter at ss 125 °C moves with it; it was not run again.

The loop is set by the calibration, which the model follows step by step as the logic makes it (`calibrate`):

| step | in the logic | in the model |
|---|---|---|
| loop gain | vc1 held at DAC code 4, divider in reset, pump code 12 with UP on, VCTRL read by the SAR twice with the comparator's inputs swapped | the SAR's sum in half LSBs of VCTRL = tap(4) + Iup · R1 |
| band search | binary search over the band bits, counting divided edges over 256 reference cycles at code 32 | the floor of the edges over the window |
| neighbour | the band found and its slower neighbour counted at codes 13 and 51 | the same counts |
| level | the code interpolated between the two counts, kept if it lies in codes 14 to 49 | the same integer arithmetic |
| band | the candidate nearer code 32, the first on a tie | the same |
| pump code | round(2π · target · N / (Kvco · Icp R1 per code)), held to 1 to 31 | `pump_code`, rounding half up |
| table code | the SAR's capture after lock, (sum + 1) / 2 | `captured` at the lock level |

The SAR keeps the highest code whose tap lies below VCTRL in both of its conversions, so a stored code lies up to one LSB (2.2 mV) below its level, up to about 1% of the frequency at 14 GHz/V, and every hop in the model starts from such a code. Because the calibration measures Kvco and Icp·R1, only the capacitors and the calibration's own error move the loop. The bench's `bw_min_mhz`, `bw_max_mhz` and `pm_min_deg` are the extremes over:

- the seven ratios N = 6 to 12;
- R and C each at 0.8, 1.0 and 1.2 of nominal, which covers every corner's `rscale` and `cscale` and the ±20% box that the calibration does not absorb (the calibration is rerun at each R, so its code follows R);
- the calibrated gain at 0.9, 1.0 and 1.1 (the calibration's tolerance) on top of the code's rounding to whole codes;
- at a temperature end, the band and pump code that the calibration chose at the other end, run with this end's Kvco and Icp.

## Cycle-by-cycle loop

`Loop(parameters, ratio, band, vctrl, vc1=None)` runs one reference cycle per `step(pump_code, released=True)`, from one rising reference edge to the next. Between PFD events the pump current is constant, so the filter's two capacitors and the regulator's poles are solved exactly through the eigenvalues of their linear system. The ring's phase is integrated over the same pieces with the band curve linearised at the start of each piece of at most a quarter period, and the divider's edges are found on that phase by Newton's method. The tri-state PFD sets UP on a reference edge and DN on a feedback edge, holds both for `pfd_reset` once both are set, and ignores an edge while its own output is set. The pump's UP and DN currents follow `pump_curve` at the present VCTRL.

| `Cycle` field | meaning |
|---|---|
| `vctrl`, `vc1`, `vreg` | at the end of the cycle (V) |
| `frequency` | mean output frequency over the cycle (Hz) |
| `phase_error` | the PFD's net UP-minus-DN time over the half periods either side of the cycle's opening reference edge (s), which is t_fb − t_ref for an ordinary pair, positive when the feedback is late |
| `fb_edges` | the ring's cycles over the cycle divided by N, what a running divider counts |
| `time` | end of the cycle (s) |

With `released=False` the PFD and the divider are held in reset, so the filter holds while the counts run. The step that follows a reset releases on its opening edge. The PFD does not see that edge, and the divider counts from `release_delay` after it. `preset(vctrl, vc1)` sets the filter as the DAC's buffer leaves it, and the regulator follows through its poles. `hold_up(pump_code, vc1)` is one cycle of the loop-gain reading, and `compare(code, swapped)` the comparator's decision against a tap. `parameters`, `ratio` and `band` may be assigned between steps, which is how a hop or a temperature move is run. A hop of 400 reference cycles costs about 0.3 CPU seconds.

## Hops

A hop is timed from its request to the last reference cycle whose mean frequency lies outside ±0.1% of the target, after which it stays inside (`relock`). A hop from lock first waits `REQUEST_CYCLES` reference cycles, 21, at the old ratio from its register write to the preset, the worst that the logic bench reads; `relock` reads that one constant at each call, and the wake reads `WAKE_REQUEST_CYCLES` so, so a change of the logic's latency moves every hop or wake by 4 ns a cycle and nothing else. The entry's code is then preset for 60 ns with the PFD and divider in reset, the regulator following from the old level, and the loop is released. The run stops once 40 cycles in a row lie within a quarter of the tolerance, and a run that has not settled by 1.5 µs counts as 1.5 µs.

| scenario | hops | what moves |
|---|---|---|
| table calibrated here | the 42 ordered pairs, each with the divider's restart at `release_delay` and one output cycle later | the SAR's truncation of the stored code, the release phase, the pump's nonlinearity |
| table calibrated at the other temperature end | the 42 ordered pairs | the stored band, pump code and DAC code of the other end, each entry preset at the drift rule's corrected code, referred to the SAR's reading there and moved to its reading here (see Drift rule), which no running ratio moves; the hop starts from the source's level here in the other end's band; a corrected code outside 6 to 58 is stale and the hop is refused |
| level at the edge of the drift window | each target, with its band's curve moved in frequency so that its level sits at the tap of code 6 or 58, preset at the SAR's capture of that level | the pump, the gain and the regulator at the window's edges |
| temperature move | the worst pair of the previous scenario, locked at its source ratio with the other end's table while the parameters and the reading move to this end's over 2500 reference cycles in 25 steps, the sensor read twice a step, then hopped at the rule's code at the held reading | the loop's own VCTRL at the request, not its static level, and the reading through the two-reads rule |
| chain | the chain's hops at this end (see Chain of hops) | random pairs, temperature moves and standby between them, the reading's dither |

`hop_relock_ns` is the worst of these. Presetting each target at code 6 or 58 wherever its level lies, up to 27 codes away, is printed apart as `hop_edge_preset_ns`, because no valid entry holds such a code (see the note on the edge preset).

## Drift rule

The logic keeps each entry's calibrated code and the temperature reading at its calibration as references, and the entry's corrected code is its reference plus the drift rule (`coctile/driftrule.py`): the entry's slope and curvature from the rule's constants for its ratio, band and code at the reference reading (`slopes`), then its move to the present reading (`corrected`), rounded once. Every update computes every entry afresh from its references, so nothing accumulates over hops, standby or temperature moves. The reading is the sensor's voltage as a continuous DAC code; the logic sees it through the comparator and the SAR as the highest code whose tap lies below it (`sensed`), each read may move by the SAR's dither of about 0.3 code either way, and the held reading moves only when two successive reads agree (`Sensor`).

Each end takes its reading from a block run of its own (`Blocks.reading`, which calls `benches.tsense.reading` through `Blocks.timed` like the other block runs) and keeps it in its parameters. A table of the other end refers every entry to the SAR's reading there and moves it to the SAR's reading here; the corrected code depends on no ratio that runs. The bench prints each entry's preset error, its corrected code less its level here in codes, and the worst as `rule_preset_error_codes`, beside the worst with either reading moved by its dither. A parameters file without a reading, or a rule table that is missing or garbled, fails the bench wherever a table of the other end is corrected.

| N | ss −40 °C, table from 125 °C | ss 125 °C, table from −40 °C |
|---|---|---|
| 6 | −0.24 | −0.40 |
| 7 | −0.86 | −0.91 |
| 8 | −0.03 | −0.04 |
| 9 | +0.08 | +0.82 |
| 10 | −0.62 | −0.65 |
| 11 | −0.10 | −0.05 |
| 12 | +0.14 | −1.59 |

Preset error in codes, model figures from block runs of the schematic and the sensor's readings (the model bench at ss −40 and 125 °C in the sign-off of commit 333c5ea on two cores). With either reading moved by its dither of 0.3 code the worst is +0.90 and −2.59 codes. The errors lean low because the calibrated code, which the rule moves, is the SAR's capture, up to one code below the level where it was calibrated: at ss −40 °C N = 7's entry was stored at code 24 for a level of 24.80 at 125 °C, the rule moves it by −0.67 codes against the levels' −0.94, and the rounding presets code 23 for a level of 23.86.

## Chain of hops

`hop_chain` runs one tile's events from a table calibrated at the other temperature end, drawn from a fixed seed (`CHAIN_SEED`, 1) until 1,000 hop requests (`CHAIN_HOPS`). The tile starts locked at a random ratio at the other end, with the reading held there as every entry's reference, and each event is drawn with these odds:

| event | at this end | at the other end |
|---|---|---|
| hop to a random other ratio | 0.75 | 0.90 |
| standby entry and wake at a random pair of capture and wake supplies of the wake runs, at a ratio written in standby or at the same ratio, half each | 0.15 | none, since only this end has the wake's release states |
| temperature move to the other end | 0.10 | 0.10 |

A move steps the parameters with `between` in 25 steps, and the sensor reads the reading twice at each step with its dither, so the held reading follows by the two-reads rule. Every preset is the logic's: a hop, a written ratio and a wake at the same ratio take the rule's corrected code from the entry's references at the held reading, as the logic presets them; a corrected code outside 6 to 58 is refused as stale. Every relock runs through `model.relock` or `model.wake`, cached by end, source, target and preset code (a hop) or supplies, target, code and whether it was written (a wake), since the same pair at one end always starts from the same level. The tile runs at the static level of its ratio at each end; the loop's own VCTRL after a move is the temperature-move scenario's. The bench prints the chain's worst hop at each end, its worst wake, its worst preset error and its counts, and holds its hops at this end in `hop_relock_ns` and its wakes in `wake_relock_ns`. Its hops at the other end are printed and not held, since they are the other point's, whose own bench runs them with its own divider and detector runs.

One `model.relock` of the bench costs 0.04 to 0.05 CPU seconds. With the cache the chain ran 107 to 136 relocks and 24 to 32 wakes for its 1,210 to 1,214 events (1,000 hop requests, 94 to 97 wakes, 116 to 117 temperature moves), 5.3 to 6.7 CPU seconds at each temperature end, inside the bench's CPU lines (the sign-off of commit 333c5ea).

## Wake

`loopmodel.wake` counts from the wake request: the three reference cycles from the end of the register write to the wake's first cycle (the regulator and the preset rise 2 cycles after the write in the logic bench), the 16 wake cycles in which the regulator, the rail and the ring start and the DAC presets the filter, then the release. In standby the pump and the DAC stay on, so the pump's bias, its dump follower and the DAC's string are already up when the wake starts, and VCTRL floats on the filter within 0.3 mV of its captured level (`doc/design/wake.md`). The wake's short runs on transistors cover the request cycle and the 16 wake cycles, so the model starts at the release from the state that they leave: VCTRL and `vc1` less the level that the preset settles to, from the preset run 1 ns after the preset falls, and the ring's frequency over its settled frequency at that VCTRL, from the start-up run carried along `vbn` to the release. The rail has followed VCTRL through the preset, so its state is the level at which the band runs at that share of its frequency at the release's VCTRL.

The supply at the capture and at the wake each lies at either end of the specification's range, 0.665 and 0.735 V, both ways, beside the point's own supply at both. A table captured at one supply and woken at another sees every band moved by the ring's frequency at the release level at the wake supply over that at the capture supply, from a short run of the regulator and the ring with VCTRL held there at each supply (the ring bench's deck, `benches.model.ring_frequency`), since the regulator's own supply rejection is part of the move. The preset and held-node runs go at the wake supply. A ratio written in standby may be preset from anywhere in the window, so its wake takes the worse of the release states of the entry's own code and of the two presets from the window's end codes 6 and 58 to the entry's code; a far state that equals the own one within 1 µV wakes once.

| run | deck | circuit | run length |
|---|---|---|---|
| held nodes, at each supply | `benches/held_nodes.sp` | everything that hangs on VCTRL and `vc1` in standby, the pump and the DAC on | 100 µs at 1 µs largest step |
| preset, at each supply, and from codes 6 and 58 at the point's own | `benches/wake_preset.sp` | `cp`, `lf`, `dac`, `reg` without the ring | from the held level to 2 ns past the release, 200 ps largest step |
| start-up, at the point's supply | `benches/wake_startup.sp` | `cp`, `reg`, `ring`, `buf` with the tile's input, VCTRL held on `lf` | 48 ns from the regulator's enable at 4 ps |
| ring at the release level, at each supply | `benches/ring_tuning.sp` | `lf`, `reg`, `ring`, `buf`, VCTRL held | the ring bench's run of one band at one level |

At each temperature end the bench runs the short runs at its own N = 12 entry, which has the highest rail current, and then these cases at every pair of supplies: every ratio woken at its own captured code; every ratio of the other end's table, which ran here in that table's band, woken at its capture here; and every target written during standby with that table here, at the drift rule's corrected code, which depends on no source. The chain adds its wakes, each at a random pair of supplies and at the running entry's corrected code, as the logic presets a wake at the same ratio and at a written one alike, and at −40 °C the bench runs the cold wake: a table calibrated at 125 °C, the tile idling at N = 6 while the parameters and the reading cool to −40 °C as in the temperature move, N = 12 written in standby and woken at the rule's code at the held reading. It prints each case's worst, `wake_startup_ns` (the latest of the bias, preset, rail and ring times), `wake_dump_ns` and `wake_dump_offset_mv` (the dump node's latest time to within 5 mV of VCTRL and its largest distance from it at the release, over every preset run), `wake_latched` and `wake_relock_ns`, the worst of every case.

It then prints the wake's tolerance: at every pair of supplies and every ratio of the point's own table, the largest preset error in codes below and above the level that still relocks within 300 ns of the request from every release state of the pair, found by halving to 1/16 code up to 4 codes, and `wake_tolerance_codes`, the least of them, beside the drift rule's written-ratio preset error at the point. At tt 25 °C, which holds no wake row, and from a parameters file no wake is run. A short run that fails is printed as a note and leaves no `wake_relock_ns`, so the wake row fails at that point while its other figures stand.

Model bench by hand at each temperature end at commit d06149a (model figures from block runs and short wake runs of the schematic, one point at a time beside one or two others):

| point | `wake_relock_ns` | worst case | `wake_tolerance_codes` | rule's written-ratio error (with the reading's dither) | bands moved, 0.665 V capture to 0.735 V wake | `wake_startup_ns` | `wake_dump_ns`, `wake_dump_offset_mv` | CPU minutes (runs, model) |
|---|---|---|---|---|---|---|---|---|
| tt −40 °C | 272 | N = 11 written after the table of 125 °C, 0.665 to 0.735 V | 2.31 | −1.70 (−1.70) | −0.220% | 19.8 | 30.6, 0.32 | 5.6, 1.9 |
| tt 125 °C | 196 | | 3.62 | −1.51 (−1.51) | +0.054% | | 41.4, 0.87 | 4.6, 1.0 |
| ss −40 °C | 244 | N = 7 from the table of 125 °C, 0.665 V | 1.44 | −0.86 (−0.86) | +0.007% | 53.3 (from code 58) | 61.1, 3.08 | 4.1, 1.5 |
| ss 125 °C | 252 | the chain, N = 10 to 12 written, 0.735 to 0.665 V | 2.56 | −1.60 (−2.60) | +0.059% | 35.0 (from code 58) | 49.1, 1.78 | 8.7, 1.7 |
| ff −40 °C | 220 | N = 7 written after the table of 125 °C, 0.665 to 0.735 V | 4.00 | −1.02 (−1.02) | −0.112% | 12.6 | 20.0, 0.01 | 5.2, 0.9 |
| ff 125 °C | 204 | | 4.00 | −0.95 (−1.95) | −0.033% | | 24.2, 1.40 | 4.7, 0.8 |

Every point meets the specification's 300 ns, and every rule error lies inside the wake's tolerance but the ss 125 °C error with the reading's dither, −2.60 codes at N = 12, whose own tolerance there is −3.81 codes (the least, 2.56 codes, is N = 6's). The supply's move of the ring at one VCTRL is up to 0.22% between the range's ends (tt −40 °C); the whole wake's +0.16% at 1.05 of the supply at ss −40 °C, in the standby that turned the pump off, came from the held level and the bias, not the ring, which the regulator and ring at ss −40 °C move by 0.007%. The attempts that led here, in the sign-offs and by hand:

| attempt | design | worst `wake_relock_ns` | least tolerance | run |
|---|---|---|---|---|
| 1 | the pump and the DAC off in standby, 32 wake cycles waiting on the pump's bias (74 ns at ss −40 °C) and dump node (97 to 130 ns), the drift rule | 328 (tt −40 °C), 308 (ss −40 and 125 °C) | 0.88 codes (ss −40 °C) | sign-off of commit 333c5ea; the tolerance by hand with `benches.model.tolerance` on its parameter files at the nominal supply, model |
| 2 | the same with 16 wake cycles, the release state unchanged | 264 (tt −40 °C), 240 (ss −40 °C) | 1.44 codes (ss −40 °C) | the same parameter files, model, by hand; not buildable, since the bias and dump node need 74 to 130 ns |
| 3 | the pump and the DAC on in standby with the buffer parked and the regulator's bias filter at 200 kΩ, 16 wake cycles, the supply at the range's ends | 272 (tt −40 °C) | 1.44 codes (ss −40 °C) | the table above |

A preset half an LSB above the captured code's tap, which would centre the SAR's truncation (`doc/notes/model-wake-preset-truncation.md`), was weighed on the same parameter files with 16 wake cycles: the worst wake fell to 232 ns at tt −40 °C and 116 ns at ss −40 °C, model. It needs a DAC tap between two codes and is not built.

The whole IP's wake on transistors through the release (`make wake-through`) stands beside the model at ss −40 °C and ss 125 °C (`doc/design/wake.md`).

## Noise and jitter

The noise part's sources (`coctile.noise.sources`) are weighted by the s-domain transfers of Section 4.2 of "Low Noise Oscillator in ADPLL toward Direct-to-RF All-digital Polar Transmitter", carried over from its type-I digital loop to this charge-pump loop:

| source | kind | transfer to the output phase |
|---|---|---|
| ring devices, regulator, buffer | S_φ of the free-running ring | 1 / (1 + G), high-pass |
| reference clock, divider | S_φ at the PFD input | N · G / (1 + G), low-pass |
| pump | current density at the pump output | Z · Hreg · (2π Kvco / s) / (1 + G) |
| R1 | 4kT·R1 in series with R1 | C1 / (C1 + C2 + s R1 C1 C2) · Hreg · (2π Kvco / s) / (1 + G) |

The model adds R1's noise itself. The jitter is the square root of the integral of the output's single-sided S_φ from 10 kHz to 100 MHz, over 2π times the output frequency, integrated on a logarithmic grid of 801 points. ngspice's devices are silent in transient, so every jitter figure here is an estimate from simulated sensitivities and device noise.

## Bandwidth target

The calibration's target is set by margin, not at the jitter minimum. The sweep (`make model-sweep`, `python3 -m benches.model --corner ss --temp 125 --sweep --plots doc/plots`) reruns the loop figures over the whole spread above for targets of 5 to 14 MHz in 0.5 MHz steps and takes the highest target whose lowest margin holds 50° with 3° to spare and whose bandwidth stays inside 5 to 12 MHz with 3% of each end to spare, because the sweep runs at one corner. The figures below are from that run, model estimates from block runs of the schematic at ss, 125 °C, with the table carried from −40 °C.

| target (MHz) | bandwidth over the spread (MHz) | lowest margin (°) | jitter at N = 12 (ps rms, estimate) |
|---|---|---|---|
| 5.0 | 4.37 to 7.20 | 55.6 | 4.08 |
| 6.0 | 5.19 to 8.12 | 57.4 | 3.82 |
| 7.0 | 5.85 to 9.64 | 58.6 | 3.62 |
| 7.5 | 6.42 to 10.28 | 57.8 | 3.46 |
| 8.0 | 6.77 to 10.84 | 57.6 | 3.46 |
| 8.5 | 7.29 to 11.57 | 55.7 | 3.33 |
| 9.0 | 7.69 to 11.94 | 55.1 | 3.33 |
| 9.5 | 8.35 to 12.42 | 53.6 | 3.22 |
| 10.0 | 8.41 to 13.24 | 52.7 | 3.22 |
| 11.0 | 9.29 to 14.51 | 49.3 | 3.05 |
| 12.0 | 10.15 to 15.86 | 47.2 | 2.98 |

The target is 8.5 MHz (`TARGET_BANDWIDTH_HZ`). At 9.0 MHz the spread reaches 11.94 MHz, 0.5% under the specification's 12 MHz, which leaves the other corners no room, and the rounding of the pump code gives N = 12 the same code, and so the same jitter, at both targets. The margin is 55.7°, 5.7° over the specification's 50°. The upper end of the spread, not the margin, binds, and it is set by the pump code carried from −40 °C (11.57 MHz at N = 7, against 10.9 MHz for the codes calibrated at 125 °C). Jitter falls only slowly with the target, from 3.46 ps at 7.5 MHz to 3.33 ps, because R1 and the ring dominate near the crossover.

![jitter against the bandwidth target](../plots/jitter_bandwidth.png)

The plot (`doc/plots/jitter_bandwidth.png`, the run above) gives the jitter by source and the lowest margin against the target. The closed-loop phase noise by source at the chosen target (`doc/plots/phase_noise_ss.png`, the same run) shows the pump's flicker in band, R1 and the ring around the crossover and the ring above it.

![closed-loop phase noise at ss](../plots/phase_noise_ss.png)

## Overshoot of the transistor loop

The transistor loop at tt settled from its first phase error of −257.9 ps without overshoot (`python3 -m benches.loop --corner tt --codes 1 36 8 --stop 500`, schematic), while the behavioural deck with the architecture's values overshot by 15%. The model reproduces both, and the difference is the preset, not the loop's gain or damping. The transistor run preset VCTRL to DAC code 36, 0.400 V, while band 1 runs at 3.0 GHz at 0.3985 V in the tt parameters, so the ring started 0.68% fast (3.020 GHz). That frequency error drives each feedback edge earlier than the last, the same sign as the initial phase error, and the sum of the responses to the phase step and to the frequency step has no overshoot and a slow tail. The behavioural deck started exactly at its lock level and saw the phase step alone.

`make model-step` (`python3 -m benches.model --from tests/cases/model/tt.json --step 1 8 36 -257.9`) runs the transistor run's case in the model (band 1, pump code 8, 7.21 MHz and 65.2° at N = 12) and moves one candidate at a time. Model figures, tt parameters from block runs of the schematic.

| case | overshoot | cycles to within 25 ps of the end | phase error every 5th cycle from the first (ps) |
|---|---|---|---|
| preset at the lock level | 13.2% | 33 | −258, −84, −2, 27, 34, 32, 28 |
| preset at DAC code 36, as on transistors | 0.1% | 39 | −258, −182, −124, −88, −65, −49, −38 |
| code 36, Kvco as the mid-window secant instead of the local slope | 0.1% | 39 | −258, −182, −123, −88, −65, −49, −38 |
| code 36, no PFD reset pulse | 0.0% | 39 | −258, −182, −124, −89, −66, −50, −38 |
| code 36, regulator as two poles 3 dB down at 100 MHz | 0.1% | 38 | −258, −189, −123, −86, −63, −47, −36 |
| lock level, regulator at 100 MHz | 14.0% | 33 | −258, −87, 2, 31, 36, 33, 28 |

The transistor run went from −258 ps to −25 ps in about 35 reference cycles, close to the preset-at-code-36 case. The local gain against the mid-window figure, the PFD's reset pulse (54 ps, with 0.6% pump mismatch) and the regulator's response each move the trajectory by a few picoseconds, and none of them removes the overshoot of the case preset at its level. The pump's dump follower is not in the model, and the agreement above bounds its effect on this response. The loop bench's comparison with the model (`model_error_pct`) must therefore start the model from the transistor run's own preset and first error.

## Results

Model figures from block runs of the schematic, at the 8.5 MHz target. The ss 125 °C point was run as the bench runs under signoff (`python3 -m benches.model --corner ss --temp 125 --sweep --plots ...`, with the other end at −40 °C and the noise runs). The ff −40 °C point was run the same way without the sweep (`python3 -m benches.model --corner ff --temp -40`, other end 125 °C). The tt 25 °C column was run from its parameter file (`python3 -m benches.model --from tests/cases/model/tt.json`), which holds the same block runs as the bench makes at that point and every band; at 25 °C there is no other temperature end.

| figure | tt, 25 °C | ss, 125 °C | ff, −40 °C | specification |
|---|---|---|---|---|
| `bw_min_mhz` | 6.93 (N = 7, R and C × 1.2, gain × 0.9) | 7.29 (N = 9, R × 1.0, C × 1.2, gain × 0.9) | 6.68 (N = 6, code carried from 125 °C, R and C × 1.2, gain × 0.9) | ≥ 5 |
| `bw_max_mhz` | 9.94 (N = 6, C × 0.8, gain × 1.1) | 11.57 (N = 7, code carried from −40 °C, R and C × 0.8, gain × 1.1) | 10.47 (N = 12, code carried from 125 °C, R and C × 0.8, gain × 1.1) | ≤ 12 |
| `pm_min_deg` | 61.8 (N = 6, R and C × 0.8, gain × 0.9) | 55.7 (N = 7, code carried from −40 °C, R and C × 1.2, gain × 1.1) | 62.1 (N = 6, code carried from 125 °C, R and C × 0.8, gain × 0.9) | ≥ 50 |
| `hop_relock_ns` | 292 (level at code 6, to N = 7) | 588 (table from −40 °C, N = 11 to N = 6) | 416 (table from 125 °C, N = 11 to N = 6) | ≤ 600 |
| hops from this end's table | 244 (N = 6 to N = 9) | 236 (N = 6 to N = 7) | 300 (N = 6 to N = 8) | |
| hops with the level at code 6 or 58 | 292 | 192 | 308 | |
| hop after the temperature move from the other end | not run | 588, drift 15 codes at N = 11 | 416, drift −10 codes at N = 11 | |
| `hop_edge_preset_ns` | 680 (code 58 to N = 9) | 820 (code 58 to N = 7) | 648 (code 58 to N = 6) | not a row |
| `hops_stale` | 0 | 0 | 0 | |
| `jitter_rms_ps`, estimate | not run | 3.33 | not run | ≤ 5 (stretch ≤ 4) |

The hop rows above predate the drift rule. With the rule, in the sign-off of commit 333c5ea on two cores (schematic block runs and the sensor's readings, the model, the hop's request latency at 21 cycles):

| figure | tt −40 °C | tt 125 °C | tt 25 °C | ss −40 °C | ss 125 °C | ff −40 °C | ff 125 °C | specification |
|---|---|---|---|---|---|---|---|---|
| `hop_relock_ns` | 332 | 256 | 264 | 308 | 308 | 284 | 268 | ≤ 600; 480 keeps 20% |
| worst case | table from 125 °C, N = 6 to 11 | chain, N = 8 to 12 | level at code 6 or 58 | table from 125 °C, N = 6 to 7 | chain, N = 8 to 12 | level at code 6, to N = 6 | chain, N = 12 to 10 | |
| hops from this end's table | 276 | 216 | 232 | 256 | 216 | 268 | 236 | |
| hops from the other end's table | 332 | 248 | no other end | 308 | 236 | 280 | 220 | |
| `rule_preset_error_codes` | 1.695 | 1.490 | | 0.863 | 1.593 | 1.019 | 0.916 | |
| `chain_preset_error_codes` | 1.695 | 1.674 | | 1.593 | 2.593 | 1.696 | 1.916 | |
| `wake_relock_ns` | 328 | 252 | no wake row | 308 | 308 | 280 | 264 | ≤ 300 |
| cold wake at N = 12 after idling at N = 6 | 292 (−1.16 codes) | | | 172 (+0.14 codes) | | 224 (−0.47 codes) | | |
| `hops_stale`, `chain_stale` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | |

In the sign-off of commit d63e7f2 on two cores, with the pump and the DAC on through standby and 16 wake cycles, the hop figures above are unchanged, `wake_relock_ns` reads 272, 196, 244, 252, 220 and 204 ns at tt −40 and 125 °C, ss −40 and 125 °C and ff −40 and 125 °C, the cold wake 236 ns (−1.16 codes), 108 ns (+0.14) and 172 ns (−0.47) at tt, ss and ff −40 °C, and `chain_preset_error_codes` 2.602 at ss 125 °C, as in the table of the wake above.

Every hop keeps the 20% margin under 600 ns. The bandwidth, margin and jitter figures are those of the sign-off of commit fc02766, since the rule moves no calibration. Each cycle of the hop's request latency moves every hop by 4 ns (the model from the parameter files of ss −40 °C with `REQUEST_CYCLES` at 10 in place of 5 gave 264 ns against 244, model). At tt 25 °C the bench reads the sensor but has no other end, so no rule, chain or wake runs. Without the rule, at commit 052cc56, ss −40 °C gave 596 ns (N = 12 to 7) and `wake_relock_ns` of 656 ns (by hand).

The sign-off's runs (`.ci/run` on a clean clone of commit 3a1eede), with the degenerated pump, the resized divider flip-flops, the noise runs' measured lock point and a hop that waits for no capture, gave `bw_min_mhz` 7.14, 7.19 and 6.62 MHz, `bw_max_mhz` 9.94, 11.84 and 10.38 MHz, `pm_min_deg` 61.8, 56.5 and 62.0°, `hop_relock_ns` 200, 512 and 320 ns, and `jitter_rms_ps` 3.25 ps (ring 2.08, R1 2.00, regulator 1.42, pump 0.45 ps), at tt 25 °C, ss 125 °C and ff −40 °C. Before the hop change a hop waited 27 cycles for a capture, and the same sign-off's figures at ss 125 °C gave 604 ns, over the 600 ns (model bench at ss by hand). At ss −40 °C, where signoff does not hold the row, the hop from the table calibrated at 125 °C takes 592 ns; the drift correction's one drift for every entry still presets up to 15 codes off (see the note on the drift correction), and it stands in `signoff/pending`.

The rows' bandwidth is the open loop's unity-gain crossover. The bench also prints the closed loop's −3 dB bandwidth from the reference to the output and its peaking, `closed_bw_min_mhz` and `closed_bw_max_mhz` at the cases of the lowest and highest crossover and `closed_peaking_db`, the largest over those two and the case of the lowest margin (`loopmodel.closed_loop`). From the committed parameters of ss 125 °C (`python3 -m benches.model --from tests/cases/model/ss.json`, model) the lowest crossover of 7.19 MHz at N = 7 closes at 12.2 MHz, the highest of 9.83 MHz at N = 8 at 17.3 MHz, with 1.59 dB of peaking; the sign-off's figures are in the README.

Jitter by source at ss 125 °C, N = 12, 3.0 GHz, 10 kHz to 100 MHz, an estimate from simulated sensitivities and device noise:

| ring | R1 | regulator | pump | divider | reference | buffer | total |
|---|---|---|---|---|---|---|---|
| 2.08 ps | 1.97 ps | 1.40 ps | 0.94 ps | 0.17 ps | 0.07 ps | 0.07 ps | 3.33 ps |

Each end runs the ring at the taps of codes 13, 32 and 51 for every band that its calibration touches and every band that the other end chose (15 runs at ss, 18 to 21 at tt and ff), starting at band 2 at code 32, and the pump at code 12 at 0.32, 0.39 and 0.46 V. The other end runs the pump at 0.39 V and at the window end on each side that its loop-gain reading reaches over the passive box (one end for the other end of tt −40 and 125 °C, ss 125 °C and ff −40 °C, both for that of ss −40 °C and ff 125 °C), and borrows the divider's release and the PFD's reset pulse. By hand (`python3 -m benches.model --corner C --temp T`, one thread, schematic block runs and the model) the ss 125 °C point took 731.6 CPU seconds of block runs (noise runs 326.0 s, ring curves 155.6 s at 125 °C and 141.5 s at −40 °C, pump 25.7 and 52.3 s, divider 26.9 s, PFD 2.2 s) and 20.3 s of the model, 12.5 CPU minutes against 15, and with the ring bench's two-cycle runs (its commit 0ca8c56) 10.6 minutes. With those runs the points at a temperature end took 4.9 to 6.3 CPU minutes (tt −40 °C 4.9, tt 125 °C 5.7, ss −40 °C 5.7, ff −40 °C 6.3, ff 125 °C 4.9), against 5, and tt 25 °C 3.6 with the same ring runs before that commit; with the ring bench at 372e68b tt 25 °C took 3.1 and ff −40 °C 5.6. The runs, the cuts weighed and what each saved are in the note on the bench's CPU time. The sweep adds about 123 s of the model at ss 125 °C; the model alone from the same parameters files costs 16 s.

## Model bench

`python3 -m benches.model` runs at the point that signoff gives (`SIGNOFF_CORNER`, `SIGNOFF_TEMP`), or at `--corner` and `--temp`. It measures the parameters of the point and, at a temperature end, of the other end, writes them as `parameters.json` and `parameters_other.json` in its run folder, and prints the figures. At ss 125 °C it also runs `benches.noise.measure` and prints `jitter_rms_ps` with a line for each source; those runs go in a process of their own beside the block runs, since they need only the corner's recorded lock point. Run by hand at ss 125 °C (`python3 -m benches.model --corner ss`, schematic block runs), the bench then took 6.8 minutes of wall time for 11.8 CPU minutes (noise runs 5.3), and printed the same figures as before, 3.308 ps among them. `--from FILE` (with `--other FILE`) runs the model from saved parameters without block runs, and `--step BAND PUMP DAC FIRST_PS` prints the phase-step cases of the overshoot comparison.

A pump whose weaker side gives no current, or current of the wrong sign, at any of its levels has no loop gain in the window that VCTRL must work in. The bench reads such a side as it is (`benches.cp.pump_currents` with `any_sign`, from its 160 ns run, since it has no current to settle to), builds no parameters, and prints `bw_min_mhz` and `bw_max_mhz` of 0 and `pm_min_deg` of 0, the limits of the crossover and the margin as the gain falls to zero, with a note of the pump's readings and no hop, wake or jitter figure; the rows of bandwidth and margin fail on their own figures. A reading that is missing or not a finite number still fails the bench. The planted fault `lock-pump-steering` (`tests/faults/lock_pump_steering.patch`, UP steering gates swapped) is held so to `bandwidth_min_typical`: on a patched copy at tt 25 °C (`make pump-fault`, schematic pump runs) the pump gives −2.83e-12 A a code on UP and −2.86e-9 A on DN at 0.39 V, UP below zero at all three levels and DN at most 5.76e-10 A a code, against 1.97e-6 A a code on either side of the healthy pump, and the bench prints `bw_min_mhz` = 0.000 in 89.3 CPU seconds (`/usr/bin/time`, beside other runs), 86.9 of them the pump's six runs. `signoff sim signoff/coctile.toml model --corner tt --at temp=25` on the same patched copy gave `bandwidth_min_typical` missed at 0 MHz, as did `phase_margin_typical` at 0°, in 117.7 CPU seconds. The loop bench at tt, which held it to `lock_typical` before, took 47.4 CPU minutes for it in the sign-off of commit 56bdb67 (`doc/notes/loop-fault-no-lock.md`).

| figure | meaning |
|---|---|
| `bw_min_mhz`, `bw_max_mhz`, `pm_min_deg` | extremes of the open loop over the spread above, 0 where the pump has no gain |
| `hop_relock_ns` | worst relock of every hop scenario, the chain's hops at this end among them |
| `hop_edge_preset_ns` | worst relock from a preset at code 6 or 58 wherever the level lies |
| `hops_stale` | hops refused because the corrected code left 6 to 58 |
| `rule_preset_error_codes` | largest magnitude of the drift rule's preset error over the other end's table here (temperature ends) |
| `chain_hop_relock_ns`, `chain_wake_relock_ns` | the chain's worst hop at this end and worst wake (temperature ends) |
| `chain_preset_error_codes`, `chain_stale` | the chain's largest preset error in magnitude, and its requests refused as stale |
| `jitter_rms_ps`, `jitter_NAME_ps` | estimate at N = 12, 3.0 GHz, 10 kHz to 100 MHz, total and by source (ss 125 °C) |
| `wake_relock_ns`, `wake_startup_ns`, `wake_latched` | worst relock from the wake request over every wake case and every supply, the latest start-up time of the short runs, and 1 where the ring latched (temperature ends) |
| `cpu_simulation_s`, `cpu_model_s` | CPU seconds of the block runs and of the model itself |

The parameter files in `tests/cases/model/` are generated by `make model-parameters`, which runs the bench with `--all-bands --write` at tt, ss and ff at their own temperatures.

## Not run

The following were not run or are not in the model, and no figure above stands for them.


- The figures above were run by hand with the same command and environment variables unset, at ss 125 °C and ff −40 °C in full and at tt 25 °C from its parameter file. The sign-off of commit 9fdc26b ran the bench at all seven points, with the hop's request latency of 5 cycles; its bandwidth, margin and hop figures at every point are in the README.
- The wake's short runs were run through the model bench by hand at ss 125 °C and ss −40 °C alone; the sign-off was not run with them, and the other four temperature ends print no `wake_relock_ns` yet.
- The comparator's offset is taken as zero, because the SAR's two conversions with swapped inputs cancel it; the residual after cancellation is not modelled.
- The pump's dump follower and any dead band of the PFD are not modelled; the PFD's reset pulse and the pump's UP/DN currents over the window are.
- The regulator is one real pole that follows its phase in the loop's band, not its magnitude near the rail capacitor's zero.
- The release phase is `release_delay` (the divider restarted at a clock edge) and one output cycle later; the delay of the logic's release flip-flop is not in it.
- The divided-clock counts are the floor of the edges in each window; the logic's window opens at an arbitrary phase and may read one more.
- At 25 °C no pump code is carried, because 25 °C is not a temperature end.
