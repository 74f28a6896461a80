# Held nodes in standby and the wake from it

In standby the pump stays on with the detector in reset, so `up` and `dn` are low and every source and sink runs into the dump node, which the follower holds at VCTRL; its bias core, trim loop and follower stay up. The DAC stays on with its string and taps up and its buffer parked (`preset` and `presetc1` low, the idle park holding the buffer's output at the string's middle), and the temperature sensor, whose enable is the DAC's, stays on with it. The regulator is off, which stops the ring, and the divider and detector are held in reset. VCTRL and `vc1` float on C1 and C2, and nothing that hangs on them leaks much: the pump's off-state current goes to the follower instead of into the filter, so 100 µs of standby move them by 0.1 to 0.3 mV at every point run. On wake the request cycle raises `reg_en` and `ring_en`, raises `preset` and loads the target entry's code into the DAC (the same code for an unchanged ratio), 16 wake cycles (64 ns) hold the preset, and `preset`, `pfd_rst` and `div_rst` fall together on the next reference edge, 17 cycles (68 ns) after the regulator's enable. Four decks measure this on transistors and `benches/wake.py` runs them: the held-node deck and two short decks, which the model bench runs at every temperature end, and the whole IP's wake, which is run by hand.

## The hold in standby

Standby could hold VCTRL and `vc1` with the DAC's buffer (`preset` high) or leave them floating behind the parked buffer. The design holds them with the buffer unless the floating nodes move by under 10 mV over 100 µs at both hot points, and they move by 0.1 mV, so `preset` stays low in standby.

| figure | ss 125 °C, code 32 | tt 125 °C, code 19 |
|---|---|---|
| VCTRL, buffer parked: start, after 100 µs (move) | 0.39111, 0.39099 V (−0.12 mV) | 0.36222, 0.36212 V (−0.10 mV) |
| VCTRL, buffer holding: start, after 100 µs (move) | 0.39015, 0.39015 V (0.00 mV) | 0.36150, 0.36150 V (+0.00 mV) |
| `vbn` in standby | 0.235 V | 0.202 V |
| dump − VCTRL in standby | −5.5 mV | −5.6 mV |

Held-node bench at the point's own supply, schematic (`python3 -m benches.wake --corner C --temp 125 --held --supply V`, and with `--buffer` for the buffer holding). The buffer holds the nodes 0.7 to 1.0 mV under the ideal tap, its static error with the park's current off the string. At tt 25 °C the standby power deck gives 203.0 µW for the analog blocks with the buffer parked and 328.9 µW with it holding, of which the DAC takes 0.005 and 125.9 µW (`benches/standby_power.sp` with `cp_en` and `dac_en` high and `preset` low or high, from the last cycle of the sequence of `tests/cases/standby_sequence.txt` with those levels set, by hand, schematic, 35.0 and 31.4 CPU seconds). `doc/design/standby.md` gives the shares.

## Benches

| bench | deck | circuit | run |
|---|---|---|---|
| held nodes | `benches/held_nodes.sp` | `cp` (en high, up and dn low and their complements high, as the detector holds them in reset, codes kept), `lf`, `dac` (en high, preset and presetc1 low, code kept; `preset` high with `--buffer`), `reg` (en low) with the `ring` on its rail, `tsense` (en high) and `cmp` (clock and swap low); `ibias` 10 µA with 10 MΩ and 100 fF, `vref` 0.5 V through 100 Ω with 2 pF; a zero-volt meter on each block's pin of VCTRL and `vc1` | standby operating point with both nodes held at the captured level, then 100 µs of transient with them free, gear integration, 1 µs largest step |
| whole wake | `benches/wake.sp` | every block but the detector, which holds static levels in reset: `cp` and `dac` on, `lf`, `cmp`, `tsense`, `reg` with its rail capacitor, `ring` in the entry's band, `buf` loaded by a `BUFx12f_ASAP7_75t_R` input and 10 fF at `clkout` and by the `div` in reset at N = 12 at `clkdiv`; `reg_en` and `preset` from one edge through the bench drivers (`benches/loop_drivers.sp`); the same `ibias` and `vref` sources | standby operating point with VCTRL and `vc1` where the held-node run left them, then 128 ns from the edge at 5 ps largest step, gear integration; the preset stays high to the end |
| preset | `benches/wake_preset.sp` | `cp` on with the detector's static levels, `lf`, `dac` on, `reg` with its rail capacitor and standing load and no ring; no comparator; the held code to the edge and the target code after it, `reg_en` and `preset` rising at the edge and `preset` falling at the release, through the bench drivers; the same `ibias` and `vref` sources | standby operating point with VCTRL and `vc1` where the held-node run left them at the same supply, the held-node run's standby state as the starting guess, then 128 ns from the edge, 200 ps largest step, trap integration on a charge tolerance of 1e-18 C |
| start-up | `benches/wake_startup.sp` | `cp` on with the detector's static levels, `reg` with its rail capacitor, `ring` in the entry's band, `buf` loaded by a `BUFx12f_ASAP7_75t_R` input and 10 fF at `clkout` and by its wire and 0.86 fF for the divider's clock pins at `clkdiv`; VCTRL held on `lf` through 100 Ω at the level that the preset run at the point's supply leaves at the release; `reg_en` through the bench drivers | standby operating point at the point's supply, the held-node run's standby state as the starting guess, then 48 ns from the edge (96 ns where the rail or ring has not settled by then) at 4 ps largest step, trap integration on ngspice's default charge tolerance |

The held-node move is taken from a long transient, not from operating-point currents integrated, so that the floating nodes inside the blocks (the rail, the band plates) follow and a current that depends on the held level is followed as the level moves. The operating-point currents at the start and the end of the hold are printed beside it. The decks' `supply` parameter is a share of the point's supply; `benches.wake` takes supplies in volts and converts them. The DAC hangs from `vref`, so the code's voltage stays with the supply.

Every time is taken from the regulator's enable (the crossing of `reg_en` through half the supply):

| figure | run | rule |
|---|---|---|
| `bias_ns` | preset | `vbn` within 1% of its settled value, the limit of the run's last three 2 ns stretches, 128 ns after the edge |
| `preset_vctrl_ns`, `preset_vc1_ns` | preset | VCTRL and `vc1` within half an LSB (1.11 mV) of the tap's settled value before the release |
| `dump_ns` | preset | the pump's dump node within 5 mV of VCTRL before the release, the pump window bench's start-up rule |
| release state | preset | VCTRL and `vc1` less the tap's settled value, dump − VCTRL and `vbn`, 1 ns after the preset falls at the release |
| `rail_ns` | start-up, whole | VREG within 2 mV of its final value |
| `ring_first_ns`, `ring_ns`, latched | start-up, whole | the first differential swing of the ring, `outp − outn` from below −¼ to above +¼ of the final VREG; the start of the run of periods, to the end, within 1% of the final period (the mean of the last eight); fewer than eight swings in the last 3 ns |
| ring at the release | start-up and preset | the ring's frequency against `vbn` over the start-up run's last 6 ns, taken to `vbn` at the release and to its settled value from the preset run, as a share of the second |

A final value is the limit of the last three 2 ns means of its record, extrapolated where they still decay; a run whose signal ends outside its band has no time for it (`*_missed = 1`), and its release state says where it stood. The preset run's record runs past the release because `vbn` still rises there (below); the tap's and the preset's values are taken before the release, `vbn`'s from the end. The measures are in `coctile/wakemeasure.py` and `benches/wake.py`, with tests in `tests/test_wake.py`.

`python3 -m benches.wake --corner C --temp T [--band B --code K] [--supply V ...] [--held [--buffer] | --whole]` prints every figure as `name = number`, by default for the N = 12 entry of the point (`ENTRIES` in the script: the band that the ring bench's records give for 3.0 GHz at that end and the code the SAR captures there, which has the highest rail current). By default it runs the short runs at the point's own supply and at the ends of the specification's range that differ from it, 0.70, 0.665 and 0.735 V at tt, 0.665 and 0.735 V at ss and 0.735 and 0.665 V at ff; a figure at another supply than the point's carries its millivolts (`_0735`). `--held` runs the held-node runs alone and `--whole` the whole wake. The model bench calls `short_wake(point, band, code, pump, supplies, timed, beside)` with the supplies in volts, the point's own first, and gets `{"held": {volts: result}, "presets": {volts: result}, "far": {held code: result}, "startup": result}`: the held-node run and the preset at each supply, two presets at the point's supply from the window's end codes 6 and 58 held in standby to the entry's code, which give the release state of a wake at a ratio written in standby from the farthest code, and the start-up. The far presets start from the far code's tap moved as the entry's held nodes moved over the hold. The other supplies' runs and the far presets go in `beside`.

## Short runs

By hand, schematic (`python3 -m benches.wake --corner ss --temp 125`, `--corner ss --temp -40` and `--corner tt --temp -40` at commit c773f63), N = 12 entry: ss 125 °C band 0, code 32 (0.3911 V); ss −40 °C band 0, code 20 (0.3644 V); tt −40 °C band 1, code 29 (0.3844 V); pump code 10. The release is at 68 ns.

| point, supply | VCTRL move over 100 µs (mV) | `vbn` in standby (V) | `bias_ns` | `preset_vctrl_ns`, `preset_vc1_ns` | `dump_ns` | VCTRL / `vc1` − tap at the release (LSB) | dump − VCTRL at the release (mV) | `vbn` at the release, from settled (%) | ring at the release |
|---|---|---|---|---|---|---|---|---|---|
| ss 125 °C, 0.665 V | −0.12 | 0.235 | 77.7 | 1.1, 0.0 | 1.6 | −0.12 / −0.12 | −0.25 | −1.50 | −0.19% |
| ss 125 °C, 0.735 V | −0.17 | 0.234 | 77.7 | 1.1, 0.9 | 0.9 | −0.06 / −0.05 | −0.05 | −1.50 | −0.19% |
| ss −40 °C, 0.665 V | −0.14 | 0.250 | 67.5 | 4.0, 0.9 | 0.8 | −0.01 / −0.01 | +0.63 | −0.93 | −0.05% |
| ss −40 °C, 0.735 V | −0.13 | 0.250 | 67.5 | 2.9, 0.7 | 0.6 | −0.00 / +0.00 | +0.61 | −0.93 | −0.05% |
| tt −40 °C, 0.70 V | −0.27 | 0.212 | 49.5 | 2.5, 0.7 | 0.7 | −0.01 / −0.01 | +0.26 | −0.25 | −0.01% |
| tt −40 °C, 0.665 V | −0.24 | 0.212 | 49.5 | 2.9, 0.8 | 0.8 | −0.02 / −0.02 | +0.27 | −0.25 | −0.01% |
| tt −40 °C, 0.735 V | −0.26 | 0.212 | 49.5 | 2.1, 0.6 | 0.6 | −0.01 / −0.00 | +0.26 | −0.25 | −0.01% |

| point, code held in standby | `preset_vctrl_ns`, `preset_vc1_ns` | `dump_ns` | VCTRL / `vc1` − tap at the release (LSB) | dump − VCTRL at the release (mV) |
|---|---|---|---|---|
| ss 125 °C, 6 | 26.1, 26.8 | 56.5 | −0.12 / −0.12 | −2.69 |
| ss 125 °C, 58 | 35.0, 32.8 | 56.4 | −0.12 / −0.12 | +2.41 |
| ss −40 °C, 6 | 11.6, 14.4 | 32.5 | −0.01 / −0.01 | +0.07 |
| ss −40 °C, 58 | 53.3, 50.5 | 65.7 | −0.01 / −0.01 | +4.10 |
| tt −40 °C, 6 | 9.7, 9.7 | 33.9 | −0.01 / −0.01 | +0.04 |
| tt −40 °C, 58 | 19.8, 18.2 | 39.9 | −0.01 / −0.01 | +0.57 |

| point | VCTRL held (V) | `rail_ns` | `ring_first_ns` | `ring_ns` | latched | settled ring (GHz) |
|---|---|---|---|---|---|---|
| ss 125 °C | 0.3899 | 36.6 | 15.9 | 31.5 | no | 2.9589 |
| ss −40 °C | 0.3639 | 28.5 | 25.9 | 29.9 | no | 2.9452 |
| tt −40 °C | 0.3839 | 23.6 | 21.1 | 23.9 | no | 2.9540 |

The preset is no longer what the wake waits on. At an unchanged ratio VCTRL is within half an LSB 1 to 4 ns after the edge, since it floats within 0.3 mV of the code's tap and the string is already up; from the window's far ends the buffer takes 10 to 53 ns, the longest from code 58 at ss −40 °C, and the release state is the same as from the entry's own code within 0.0001 LSB at every point. The dump node stays within 5 mV of VCTRL through standby at every point but the hot ones, where it sits 5.5 mV under it, and is within 5 mV 1 to 2 ns after the edge at an unchanged ratio and 33 to 66 ns after it from a far code, inside the release everywhere (4.1 mV at the release from code 58 at ss −40 °C). The ring starts without a kick at every point run and never latches.

What the wake waits on is `vbn`. The regulator's standby state pulls its bias filter to ground behind 20 kΩ, which takes most of the 10 µA input from the pump's `vbn`, so `vbn` sits at 0.20 to 0.25 V in standby against 0.38 to 0.40 V settled and recovers only after the regulator's enable (`doc/notes/wake-standby-bias.md`). Its time is 49.5 ns at tt −40 °C and 67.5 ns at ss −40 °C, inside the release, and 77.7 ns at ss 125 °C, 9.7 ns after the release (13.7 ns over the 64 ns of wake cycles); there the release sees `vbn` 1.5% under its settled value and the ring 0.19% slow. Before the pump stayed on, the same time was 54.1, 73.8 and 83.7 ns at these points with the pump's own start-up, so keeping the pump on has cut it by 5 to 6 ns, not to the preset's few nanoseconds.

The whole wake at ss 125 °C (`python3 -m benches.wake --corner ss --temp 125 --whole` at commit c773f63, 0.665 V, schematic, 12.4 CPU minutes) agrees with the short runs:

| figure | whole wake | short runs |
|---|---|---|
| `bias_ns` | 77.7 | 77.7 (preset) |
| `preset_vctrl_ns`, `preset_vc1_ns` | 1.1, 0.8 | 1.1, 0.0 (preset) |
| `dump_ns` | 1.6 | 1.6 (preset) |
| `rail_ns` | 38.0 | 36.6 (start-up) |
| `ring_first_ns`, `ring_ns` | 15.9, 33.6 | 15.9, 31.5 (start-up) |
| VCTRL / `vc1` − tap at the release (LSB) | −0.13 / −0.13 | −0.12 / −0.12 (preset) |
| dump − VCTRL at the release (mV) | −0.23 | −0.25 (preset) |
| ring at the release, from its settled frequency | −0.09% | −0.19% (start-up and preset) |
| latched | no | no |

The whole wake reads the ring's settled frequency 128 ns after the edge, where `vbn` has settled, and finds it 2.7 MHz above the release's; the short runs carry the start-up run's slope against `vbn` (0.97 GHz/V over its last 6 ns) to the release and read twice that. The short runs' share is the pessimistic one by 0.1%, which the model's wake starts from.

The supply moved to either end of the range moves every time by at most 1.1 ns, the held level by under 0.05 mV and the release state by at most 0.07 LSB.

## Run time

CPU seconds of each run's own ngspice process, the three points run two at a time on the shared machine:

| point | held nodes at the point's supply, other supplies | presets at the point's supply, other supplies | far presets, from 6 and 58 | start-up | all |
|---|---|---|---|---|---|
| ss 125 °C | 12.2; 4.4 | 18.6; 9.8 | 16.7, 16.6 | 88.6 | 167 (2.79 minutes) |
| ss −40 °C | 6.7; 23.8 | 21.6; 8.5 | 18.0, 21.3 | 81.9 | 182 (3.04 minutes) |
| tt −40 °C | 6.0; 53.8 (0.665 V), 4.6 (0.735 V) | 7.1; 8.0, 7.3 | 7.7, 8.0 | 76.1 | 179 (2.98 minutes) |

The short runs take 2.8 to 3.0 CPU minutes a point against the 2 minutes that the model bench's budget leaves them. The start-up run is 42 to 53% of it, 12,139 time points at 4 ps over 48 ns. Each preset run now takes 838 to 898 points over its 128 ns, about 300 of them past the release for `vbn`'s settled value. At tt −40 °C and 0.665 V the held-node operating point failed at 1 TΩ and converged at the second shunt, 10 TΩ, which cost 53.8 s; at ss −40 °C and 0.735 V it converged at 1 TΩ after 23.8 s. Once `vbn` settles in standby, the preset runs can stop 2 ns after the release again, about a third of their points.

## Before the pump stayed on

With the pump, its dump node and the DAC off in standby, the pump's off-state leakage reached VCTRL through the standby tie, and 100 µs carried the held nodes up to 0.60 to 0.73 V at 125 °C (+205 to +347 mV, the held-node bench of this record's earlier version), while cold they moved by about a millivolt. The wake then raised `cp_en`, `reg_en` and `dac_en` together, the preset a cycle later, and held it 32 cycles, so the release came 132 ns after the enables: at ss 125 °C the preset from the leaked level took 108.5 ns and the dump node 125.5 ns (whole wake at commit 614b9ef), the bias 74 to 84 ns at ss, and the relock after the release 172 to 256 ns at an unchanged ratio (model from the short runs in the sign-off of commit 56bdb67). The old decks also started the preset while the cut string came up, and VCTRL first fell by 30 to 49 mV at ss −40 °C (`doc/notes/wake-preset-tap.md`), which the string kept up in standby removes.

## What was not run

The short runs were run by hand at ss 125 °C, ss −40 °C and tt −40 °C, not at tt 125 °C, ff −40 °C or ff 125 °C, and not through the model bench. The start-up runs at the point's own supply alone, and its step was not halved with the new standby. The whole wake was run at ss 125 °C and its own supply alone, and it never goes through the release, since its deck keeps `preset` high. The buffer-holding variant was run only in the held-node deck and the power deck. The detector is static levels in reset, not the block, in every deck, the comparator stays clocked low and the preset run leaves it out, and no mismatch was run.
