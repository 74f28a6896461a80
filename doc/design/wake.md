# Held nodes in standby and the wake from it

In standby the pump stays on with the detector in reset, so `up` and `dn` are low and every source and sink runs into the dump node, which the follower holds at VCTRL; its bias core, trim loop and follower stay up. The DAC stays on with its string and taps up and its buffer parked (`preset` and `presetc1` low, the idle park holding the buffer's output at the string's middle), and the temperature sensor, whose enable is the DAC's, stays on with it. The regulator is off, which stops the ring, and the divider and detector are held in reset. VCTRL and `vc1` float on C1 and C2, and nothing that hangs on them leaks much: the pump's off-state current goes to the follower instead of into the filter, so 100 µs of standby move them by under 0.3 mV at every point run. On wake the request cycle raises `reg_en` and `ring_en`, raises `preset` and loads the target entry's code into the DAC (the same code for an unchanged ratio), 16 wake cycles (64 ns) hold the preset, and `preset`, `pfd_rst` and `div_rst` fall together on the next reference edge, 17 cycles (68 ns) after the regulator's enable. Four decks measure this on transistors and `benches/wake.py` runs them: the held-node deck and two short decks, which the model bench runs at every temperature end, and the whole IP's wake, which is run by hand.

## The hold in standby

Standby could hold VCTRL and `vc1` with the DAC's buffer (`preset` high) or leave them floating behind the parked buffer. The design holds them with the buffer unless the floating nodes move by under 10 mV over 100 µs at both hot points, and they move by under 0.1 mV, so `preset` stays low in standby.

| figure | ss 125 °C, code 32 | tt 125 °C, code 19 |
|---|---|---|
| VCTRL, buffer parked: start, after 100 µs (move) | 0.39111, 0.39111 V (−0.003 mV) | 0.36222, 0.36216 V (−0.06 mV) |
| VCTRL, buffer holding: start, after 100 µs (move) | 0.39015, 0.39015 V (0.000 mV) | 0.36150, 0.36150 V (0.000 mV) |
| `vbn` in standby | 0.371 V | 0.342 V |
| dump − VCTRL in standby | −0.87 mV | −1.08 mV |

Held-node bench at the point's own supply, schematic (`python3 -m benches.wake --corner C --temp 125 --held --supply V`, and with `--buffer` for the buffer holding, at commit 4fe4410). The buffer holds the nodes 0.7 to 1.0 mV under the ideal tap, its static error with the park's current off the string. With the regulator's earlier bias filter (below) the parked nodes moved by −0.12 and −0.10 mV. At tt 25 °C the standby power deck gives 209.5 µW for the analog blocks with the buffer parked and 335.4 µW with it holding, of which the DAC takes 0.005 and 125.9 µW (`doc/design/standby.md`).

## Benches

| bench | deck | circuit | run |
|---|---|---|---|
| held nodes | `benches/held_nodes.sp` | `cp` (en high, up and dn low and their complements high, as the detector holds them in reset, codes kept), `lf`, `dac` (en high, preset and presetc1 low, code kept; `preset` high with `--buffer`), `reg` (en low) with the `ring` on its rail, `tsense` (en high) and `cmp` (clock and swap low); `ibias` 10 µA with 10 MΩ and 100 fF, `vref` 0.5 V through 100 Ω with 2 pF; a zero-volt meter on each block's pin of VCTRL and `vc1` | standby operating point with both nodes held at the captured level, then 100 µs of transient with them free, gear integration, 1 µs largest step |
| whole wake | `benches/wake.sp` | every block but the detector, which holds static levels in reset: `cp` and `dac` on, `lf`, `cmp`, `tsense`, `reg` with its rail capacitor, `ring` in the entry's band, `buf` loaded by a `BUFx12f_ASAP7_75t_R` input and 10 fF at `clkout` and by the `div` in reset at N = 12 at `clkdiv`; `reg_en` and `preset` from one edge through the bench drivers (`benches/loop_drivers.sp`); the same `ibias` and `vref` sources | standby operating point with VCTRL and `vc1` where the held-node run left them, then 80 ns from the edge at 5 ps largest step, gear integration; the preset stays high to the end |
| preset | `benches/wake_preset.sp` | `cp` on with the detector's static levels, `lf`, `dac` on, `reg` with its rail capacitor and standing load and no ring; no comparator; the held code to the edge and the target code after it, `reg_en` and `preset` rising at the edge and `preset` falling at the release, through the bench drivers; the same `ibias` and `vref` sources | standby operating point with VCTRL and `vc1` where the held-node run left them at the same supply, the held-node run's standby state as the starting guess, then from the edge to 2 ns past the release, 200 ps largest step, trap integration on a charge tolerance of 1e-18 C |
| start-up | `benches/wake_startup.sp` | `cp` on with the detector's static levels, `reg` with its rail capacitor, `ring` in the entry's band, `buf` loaded by a `BUFx12f_ASAP7_75t_R` input and 10 fF at `clkout` and by its wire and 0.86 fF for the divider's clock pins at `clkdiv`; VCTRL held on `lf` through 100 Ω at the level that the preset run at the point's supply leaves at the release; `reg_en` through the bench drivers | standby operating point at the point's supply, the held-node run's standby state as the starting guess, then 48 ns from the edge (96 ns where the rail or ring has not settled by then) at 4 ps largest step, trap integration on ngspice's default charge tolerance |

The held-node move is taken from a long transient, not from operating-point currents integrated, so that the floating nodes inside the blocks (the rail, the band plates) follow and a current that depends on the held level is followed as the level moves. The operating-point currents at the start and the end of the hold are printed beside it. The decks' `supply` parameter is a share of the point's supply; `benches.wake` takes supplies in volts and converts them. The DAC hangs from `vref`, so the code's voltage stays with the supply.

Every time is taken from the regulator's enable (the crossing of `reg_en` through half the supply):

| figure | run | rule |
|---|---|---|
| `bias_ns` | preset | `vbn` within 1% of its settled value, the limit of the run's last three 2 ns stretches |
| `preset_vctrl_ns`, `preset_vc1_ns` | preset | VCTRL and `vc1` within half an LSB (1.11 mV) of the tap's settled value before the release |
| `dump_ns` | preset | the pump's dump node within 5 mV of VCTRL before the release, the pump window bench's start-up rule |
| release state | preset | VCTRL and `vc1` less the tap's settled value, dump − VCTRL and `vbn`, 1 ns after the preset falls at the release |
| `rail_ns` | start-up, whole | VREG within 2 mV of its final value |
| `ring_first_ns`, `ring_ns`, latched | start-up, whole | the first differential swing of the ring, `outp − outn` from below −¼ to above +¼ of the final VREG; the start of the run of periods, to the end, within 1% of the final period (the mean of the last eight); fewer than eight swings in the last 3 ns |
| ring at the release | start-up and preset | the ring's frequency against `vbn` over the start-up run's last 6 ns, taken to `vbn` at the release and to its settled value from the preset run, as a share of the second |

A final value is the limit of the last three 2 ns means of its record, extrapolated where they still decay; a run whose signal ends outside its band has no time for it (`*_missed = 1`), and its release state says where it stood. In the preset run the tap's and the preset's values are taken before the release and `vbn`'s from the whole record, which the release does not move; a `vbn` still rising at the record's end fails the run. The measures are in `coctile/wakemeasure.py` and `benches/wake.py`, with tests in `tests/test_wake.py`.

`python3 -m benches.wake --corner C --temp T [--band B --code K] [--supply V ...] [--held [--buffer] | --whole]` prints every figure as `name = number`, by default for the N = 12 entry of the point (`ENTRIES` in the script: the band that the ring bench's records give for 3.0 GHz at that end and the code the SAR captures there, which has the highest rail current). By default it runs the short runs at the point's own supply and at the ends of the specification's range that differ from it, 0.70, 0.665 and 0.735 V at tt, 0.665 and 0.735 V at ss and 0.735 and 0.665 V at ff; a figure at another supply than the point's carries its millivolts (`_0735`). `--held` runs the held-node runs alone and `--whole` the whole wake. The model bench calls `short_wake(point, band, code, pump, supplies, timed, beside)` with the supplies in volts, the point's own first, and gets `{"held": {volts: result}, "presets": {volts: result}, "far": {held code: result}, "startup": result}`: the held-node run and the preset at each supply, two presets at the point's supply from the window's end codes 6 and 58 held in standby to the entry's code, which give the release state of a wake at a ratio written in standby from the farthest code, and the start-up. The far presets start from the far code's tap moved as the entry's held nodes moved over the hold. The other supplies' runs and the far presets go in `beside`.

## Short runs

By hand, schematic (`python3 -m benches.wake --corner ss --temp 125`, `--corner ss --temp -40` and `--corner tt --temp -40` at commit 4fe4410), N = 12 entry: ss 125 °C band 0, code 32 (0.3911 V); ss −40 °C band 0, code 20 (0.3644 V); tt −40 °C band 1, code 29 (0.3844 V); pump code 10. The release is at 68 ns.

| point, supply | VCTRL move over 100 µs (mV) | `vbn` in standby (V) | `bias_ns` | `preset_vctrl_ns`, `preset_vc1_ns` | `dump_ns` | VCTRL / `vc1` − tap at the release (LSB) | dump − VCTRL at the release (mV) | `vbn` at the release, from settled (%) |
|---|---|---|---|---|---|---|---|---|
| ss 125 °C, 0.665 V | −0.00 | 0.371 | 24.8 | 1.1, 1.0 | 0 | −0.12 / −0.12 | −0.38 | −0.06 |
| ss 125 °C, 0.735 V | −0.15 | 0.371 | 24.8 | 1.1, 1.0 | 0 | −0.06 / −0.05 | −0.26 | −0.06 |
| ss −40 °C, 0.665 V | −0.14 | 0.387 | 19.9 | 4.0, 0.9 | 0 | −0.01 / −0.01 | +0.36 | −0.04 |
| ss −40 °C, 0.735 V | −0.13 | 0.387 | 19.9 | 2.9, 0.8 | 0 | −0.00 / +0.00 | +0.33 | −0.04 |
| tt −40 °C, 0.70 V | −0.27 | 0.364 | 14.6 | 2.5, 0.7 | 0 | −0.01 / −0.01 | +0.18 | −0.01 |
| tt −40 °C, 0.665 V | −0.27 | 0.364 | 14.6 | 2.9, 0.7 | 0 | −0.02 / −0.02 | +0.19 | −0.01 |
| tt −40 °C, 0.735 V | −0.26 | 0.364 | 14.6 | 2.2, 0.6 | 0 | −0.01 / −0.00 | +0.18 | −0.01 |

| point, code held in standby | `preset_vctrl_ns`, `preset_vc1_ns` | `dump_ns` | VCTRL / `vc1` − tap at the release (LSB) | dump − VCTRL at the release (mV) |
|---|---|---|---|---|
| ss 125 °C, 6 | 26.1, 26.8 | 46.7 | −0.12 / −0.12 | −1.78 |
| ss 125 °C, 58 | 35.0, 32.8 | 49.1 | −0.12 / −0.12 | +1.41 |
| ss −40 °C, 6 | 11.4, 14.4 | 19.0 | −0.01 / −0.01 | +0.17 |
| ss −40 °C, 58 | 53.3, 50.5 | 61.1 | −0.01 / −0.01 | +3.07 |
| tt −40 °C, 6 | 9.7, 9.7 | 21.6 | −0.01 / −0.01 | +0.12 |
| tt −40 °C, 58 | 19.8, 18.2 | 30.6 | −0.01 / −0.01 | +0.32 |

| point | VCTRL held (V) | `rail_ns` | `ring_first_ns` | `ring_ns` | latched | settled ring (GHz) |
|---|---|---|---|---|---|---|
| ss 125 °C | 0.3899 | 27.8 | 12.8 | 25.4 | no | 2.9659 |
| ss −40 °C | 0.3639 | 22.7 | 19.7 | 22.8 | no | 2.9474 |
| tt −40 °C | 0.3839 | 17.1 | 15.6 | 17.4 | no | 2.9552 |

Every time lies inside the 68 ns at every point and supply run. At an unchanged ratio the latest is the rail, 27.8 ns at ss 125 °C, and the wake waits on the start-up alone: VCTRL floats within 0.3 mV of the code's tap, so the preset is within half an LSB 1 to 4 ns after the edge, and the dump node never leaves its 5 mV. From the window's far ends the buffer takes 10 to 53 ns, the longest from code 58 at ss −40 °C, where the dump node follows at 61.1 ns and stands 3.1 mV over VCTRL at the release, and the release state is the same as from the entry's own code within 0.0001 LSB at every point. So the release at 68 ns holds every time with 7 ns to spare. `vbn` is within 1% 15 to 25 ns after the enable and 0.01 to 0.06% under its settled value at the release, where it moves by under 1 mV over the start-up run's last 6 ns, so the ring's share at the release is 1 at every point. The ring starts without a kick at every point run and never latches.

The first runs of these decks found `vbn` still rising at the release, 49.5 to 77.7 ns to its 1%, because the regulator's standby pull-down took most of the pump's bias input through the 20 kΩ of its bias filter; the regulator's filter is now 200 kΩ with 50 fF, and `vbn` sits within 5% of its settled value in standby (`doc/notes/wake-standby-bias.md`).

The supply moved to either end of the range moves every time by at most 1.1 ns, the held level by under 0.15 mV and the release state by at most 0.07 LSB.

The whole wake at ss 125 °C (`python3 -m benches.wake --corner ss --temp 125 --whole` at commit 4fe4410, 0.665 V, schematic, 5.7 CPU minutes) agrees with the short runs:

| figure | whole wake | short runs |
|---|---|---|
| `bias_ns` | 24.6 | 24.8 (preset) |
| `preset_vctrl_ns`, `preset_vc1_ns` | 1.1, 1.1 | 1.1, 1.0 (preset) |
| `dump_ns` | 0 | 0 (preset) |
| `rail_ns` | 27.9 | 27.8 (start-up) |
| `ring_first_ns`, `ring_ns` | 12.8, 25.8 | 12.8, 25.4 (start-up) |
| VCTRL / `vc1` − tap at the release (LSB) | −0.13 / −0.13 | −0.12 / −0.12 (preset) |
| dump − VCTRL at the release (mV) | −0.37 | −0.38 (preset) |
| ring at the release, from its final frequency | −0.02% | 0.00% (start-up and preset) |
| latched | no | no |

The whole wake reads the release state at the release itself, with its preset still high and the comparator on `tap`, and the preset run 1 ns after the preset's fall without the comparator; they differ by 0.01 LSB. With the regulator's earlier filter the same whole wake (at commit c773f63, 12.4 CPU minutes over 128 ns) gave the bias at 77.7 ns, as the preset run did.

## Run time

CPU seconds of each run's own ngspice process, two points at a time on the shared machine:

| point | held nodes at the point's supply, other supplies | presets at the point's supply, other supplies | far presets, from 6 and 58 | start-up | all |
|---|---|---|---|---|---|
| ss 125 °C | 5.1; 2.7 | 4.1; 4.8 | 7.3, 6.9 | 63.9 | 95 (1.59 minutes) |
| ss −40 °C | 7.3; 6.7 | 7.3; 9.0 | 8.5, 9.8 | 68.0 | 117 (1.95 minutes) |
| tt −40 °C | 6.1; 18.6 (0.665 V), 3.8 (0.735 V) | 7.1; 6.3, 7.5 | 5.9, 5.3 | 69.8 | 130 (2.18 minutes) |

The short runs take 1.6 to 2.2 CPU minutes a point against the 2 minutes that the model bench's budget leaves them; tt −40 °C is over by 0.2 minutes, where its held-node run at 0.665 V spent 18.6 s in its operating point. The start-up run is 54 to 67% of it, 12,139 time points at 4 ps over 48 ns; each preset run takes 549 to 595 points. With the regulator's earlier filter, the preset runs ran on to 128 ns after the edge for `vbn`'s settled value, about 300 points more each, and the short runs took 2.8 to 3.0 CPU minutes a point.

## Before the pump stayed on

With the pump, its dump node and the DAC off in standby, the pump's off-state leakage reached VCTRL through the standby tie, and 100 µs carried the held nodes up to 0.60 to 0.73 V at 125 °C (+205 to +347 mV, the held-node bench of this record's earlier version), while cold they moved by about a millivolt. The wake then raised `cp_en`, `reg_en` and `dac_en` together, the preset a cycle later, and held it 32 cycles, so the release came 132 ns after the enables: at ss 125 °C the preset from the leaked level took 108.5 ns and the dump node 125.5 ns (whole wake at commit 614b9ef), the bias 74 to 84 ns at ss, and the relock 168 to 272 ns from the wake request at an unchanged ratio (model from the short runs in the sign-off of commit 56bdb67). The old decks also started the preset while the cut string came up, and VCTRL first fell by 30 to 49 mV at ss −40 °C (`doc/notes/wake-preset-tap.md`), which the string kept up in standby removes.

## What was not run

The short runs were run by hand at ss 125 °C, ss −40 °C and tt −40 °C, not at tt 125 °C, ff −40 °C or ff 125 °C, and not through the model bench. The start-up runs at the point's own supply alone, and its step was not halved with the new standby. The whole wake was run at ss 125 °C and its own supply alone, and it never goes through the release, since its deck keeps `preset` high. The buffer-holding variant was run only in the held-node deck and the power deck. The detector is static levels in reset, not the block, in every deck, the comparator stays clocked low and the preset run leaves it out, and no mismatch was run.

## The wake through the release

The whole-IP deck `benches/wake_release.sp` runs the wake of the design's standby on transistors through the release and 20 reference cycles past it, with the detector block in the loop, and `python3 -m benches.wake_release --corner C --temp T [--held K --code K] [--parameters FILE]` runs it, reads the divided clock's edges against the reference's and, given the model parameters of the point, runs the model's wake beside it (`make -j2 wake-through WAKE_MODEL=FOLDER` runs both points). The measure is in `coctile/releasemeasure.py` with tests in `tests/test_wake_release.py`.

| bench | circuit | run |
|---|---|---|
| wake through the release | the analog top (`blocks/coctile.sp`, every block on transistors, the detector included) with `cp_en` and `dac_en` high, `presetc1`, the comparator's clock and swap and `sense` low, the N = 12 entry's band, code and pump code and the divider at N = 12, all through 1 kΩ; the reference at 250 MHz throughout, `reg_en` and `preset` from the request's reference edge and `preset`, `pfd_rst` and `div_rst` low from the release edge, each through its own bench driver 30 ps after the edge; the tile clock's `BUFx12f_ASAP7_75t_R` and 10 fF on `clkout`; `ibias` from the product's bias source, `vref` 0.5 V through 100 Ω with 2 pF | standby operating point with the regulator off, the pump on with the detector in reset, the buffer parked and VCTRL and `vc1` held at the held code's tap (`.ic`), within 0.3 mV of where 100 µs of standby leave them; the request edge one reference cycle in, loading the target code (the held one for an unchanged ratio); the release 17 reference cycles (68 ns) later; 20.5 reference cycles past it; trap integration on the loop decks' charge tolerance of 1e-18 C at 4 ps largest step |

Each reference cycle after the release opens on a reference edge; its feedback period runs from the feedback edge before to the one that closes it, and its frequency error is the reference period over that period, less one. The first cycle has no feedback edge before it, so it gives the ring's mean frequency over the reference cycle, which is the model's own cycle frequency. The model's rule of relock (within 0.1% for good, taken as 40 cycles in a row within a quarter of it) cannot be shown in 20 cycles, so the runs give the end of the last cycle outside 0.1%. The model's wake is run twice beside each: from the same release state (VCTRL and `vc1` 1 ns after the preset falls less the tap's level over the 2 ns before it, the ring settled on its rail), and from the release state moved so that its first cycle has the transistor run's frequency error, on the model parameters of the sign-off of commit 333c5ea at the point, with 16 wake cycles.

Wake-through bench, schematic, N = 12 entry at its own code (an unchanged ratio), `make -j2 wake-through` at commit be674a4, each point on one core beside the other; model from the same parameters. Times from `reg_en`'s rise; the release edge is 67.97 ns after it.

| point | band, code, pump code | VCTRL / `vc1` − tap at the release (LSB) | first cycle: schematic / model from the same state | phase error of the first cycle (ps), schematic / model | largest error after the release, schematic / model / model from the schematic's first error | error at cycle 20, the same three | last cycle outside 0.1%, schematic (ns) | model's wake from the same state / from the schematic's first error (ns) | time points | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|---|
| ss −40 °C | 0, 20, 10 | −0.01 / −0.01 | −1.68% / −1.25% | +299 / +107 | +0.229% / +0.116% / +0.155% | +0.157% / +0.115% / +0.154% | 148.2, cycle 20, the run's end | 172 / 224 | 128,361 | 51.5 |
| ss 125 °C | 0, 32, 10 | −0.12 / −0.12 | −1.00% / −0.52% | +175 / +84 | +0.160% / +0.072% / +0.100% | +0.093% / +0.048% / +0.095% | 140.1, cycle 18 | 80 / 140 | 95,716 | 40.5 |

Frequency error by reference cycle after the release (%), schematic (ring's mean over the cycle) against the model from the schematic's first error:

| cycle | 1 | 2 | 3 | 4 | 5 | 6 | 8 | 10 | 12 | 14 | 16 | 18 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss −40 °C, schematic | −1.679 | −0.780 | −0.233 | +0.030 | +0.150 | +0.204 | +0.227 | +0.218 | +0.206 | +0.193 | +0.180 | +0.167 | +0.157 |
| ss −40 °C, model | −1.679 | −1.282 | −0.936 | −0.667 | −0.459 | −0.300 | −0.087 | +0.033 | +0.099 | +0.133 | +0.149 | +0.155 | +0.154 |
| ss 125 °C, schematic | −1.004 | −0.542 | −0.187 | +0.005 | +0.098 | +0.141 | +0.159 | +0.147 | +0.133 | +0.119 | +0.109 | +0.100 | +0.093 |
| ss 125 °C, model | −1.004 | −0.752 | −0.486 | −0.298 | −0.170 | −0.081 | +0.022 | +0.070 | +0.091 | +0.099 | +0.100 | +0.098 | +0.095 |

The schematic and the model part in two ways at the release. The first cycle starts 1.3 and 1.9 times as far from the frequency as the model's release state gives: the real tap sits under the model's ideal tap of the same code and the ring in the IP runs under the model's band curve at that VCTRL, together 0.30 LSB at ss −40 °C and 0.67 LSB at ss 125 °C of equivalent preset error. Part of that belongs to the bench, whose code comes from the ring bench's levels rather than from a capture by the IP's own SAR, which would see the same tap and ring. And the first feedback edge comes later after its reference edge than the model's release delay (the first cycle's phase error +299 and +175 ps against +107 and +84 ps), so the pump pulls the frequency in within 4 cycles against the model's 9 to 10 and overshoots to +0.229 and +0.160% against +0.155 and +0.100% from the same first error. From cycle 14 on the tails decay alike. At ss 125 °C both reach their last cycle outside 0.1% at 140 ns; at ss −40 °C the schematic is still 0.157% fast at cycle 20, where the model from its first error is at 0.154% and takes 224 ns to within 0.1% for good, against the row's 300 ns (`wake-through-gap` in `signoff/pending`).

With the first runs of this bench, before the standby parked the buffer and before the regulator's larger bias filter, `vbn` started from 0.24 to 0.25 V and the first cycle was −1.70 and −1.07% off (commit efecf50, by hand); VCTRL's start at the held code is now set by the deck's `.ic`, since the parked buffer no longer sets it in the operating point. The run from another held code (`--held K --code K`), the other corners, the supply's ends and mismatch were not run. The 10 ns timing run at ss −40 °C took 0.93 CPU minutes, 7.0 CPU seconds a simulated ns before the ring starts.
