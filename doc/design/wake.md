# Held nodes in standby and the wake from it

In standby the logic keeps every code, turns the pump off with the detector in reset, holds the divider in reset, and turns off the regulator (which stops the ring, since its pass device is the ring's supply) and the DAC. VCTRL and `vc1` are then held only by the filter's capacitors, C2 and C1, against the leakage of everything that hangs on them: the pump's output switches and its dump node, which a standby tie holds at VCTRL, the DAC's preset switches and sense switch, the regulator's input device and the comparator's input switches. On wake the logic's request cycle raises `cp_en`, `reg_en` and `dac_en`, with the detector and divider still in reset, its wake cycles raise `preset` one reference cycle later and hold it for 32 reference cycles while the DAC's buffer presets VCTRL and `vc1` to the captured code, and the detector and divider are released on the next edge, 33 cycles (132 ns) after the enables. Four decks measure this on transistors, and `benches/wake.py` runs them: the held-node deck and two short decks, which the model bench runs at every temperature end, and the whole IP's wake, which is run by hand.

## Benches

| bench | deck | circuit | run |
|---|---|---|---|
| held nodes | `benches/held_nodes.sp` | `cp` (en low, up and dn low and their complements high, as the detector holds them in reset, codes kept), `lf`, `dac` (en, preset and presetc1 low, code kept), `reg` (en low) with the `ring` on its rail, `cmp` (clock and swap low); `ibias` 10 µA with 10 MΩ and 100 fF, `vref` 0.5 V through 100 Ω with 2 pF; a zero-volt meter on each block's pin of VCTRL and `vc1` | standby operating point with both nodes held at the captured level, then 100 µs of transient with them free, gear integration, 1 µs largest step |
| whole wake | `benches/wake.sp` | every block but the detector, which holds static levels in reset: `cp`, `lf`, `dac` presetting from the code, `cmp`, `reg` with its rail capacitor, `ring` in the entry's band, `buf` loaded by a `BUFx12f_ASAP7_75t_R` input and 10 fF at `clkout` and by the `div` in reset at N = 12 at `clkdiv`; the four enables from one edge through the bench drivers (`benches/loop_drivers.sp`); the same `ibias` and `vref` sources | standby operating point with VCTRL and `vc1` where the held-node run left them, then 100 ns from the enables' edge at 5 ps largest step, gear integration |
| preset | `benches/wake_preset.sp` | `cp` with the detector's static levels, `lf`, `dac` presetting from the code, `reg` with its rail capacitor and standing load and no ring; no comparator; the enables, the preset a reference cycle later and its fall at the release through the bench drivers; the same `ibias` and `vref` sources | standby operating point with VCTRL and `vc1` where the held-node run left them at the same supply, the held-node run's standby state as the starting guess, then 134 ns from the enables' edge to 2 ns past the release, 200 ps largest step, trap integration on a charge tolerance of 1e-18 C |
| start-up | `benches/wake_startup.sp` | `cp` with the detector's static levels, `reg` with its rail capacitor, `ring` in the entry's band, `buf` loaded by a `BUFx12f_ASAP7_75t_R` input and 10 fF at `clkout` and by its wire and 0.86 fF for the divider's clock pins at `clkdiv`; VCTRL held on `lf` through 100 Ω at the level that the nominal preset run leaves at the release; `cp_en` and `reg_en` through the bench drivers | standby operating point at the nominal supply, the held-node run's standby state as the starting guess, then 48 ns from the enables' edge (96 ns where the rail or ring has not settled by then) at 4 ps largest step, trap integration on ngspice's default charge tolerance |

The held-node move is taken from a long transient, not from operating-point currents integrated, because the leakage depends strongly on the held level: at 125 °C the current into the nodes falls from 268 to 0.4 nA (ss) as they rise, and they settle where it balances well inside the 100 µs, which a current taken at the captured level would overstate two to three times. The transient also lets the floating nodes inside the blocks (the DAC's output node, the tap tree, the rail) follow. The operating-point currents at the start and the end of the hold are printed beside it. The supply is the point's supply times the `supply` argument, so 0.95 and 1.05 move it 5% either way during standby and wake; the DAC hangs from `vref`, so the code's voltage stays.

The wake run starts from the standby operating point with the held nodes at the held-node bench's levels after 100 µs at the same supply, so every other node is at its standby level, and the ring starts from that operating point with no kick. Its only asymmetry is the one the circuit has, the buffer's two different loads (the tile's `BUFx12f` on one phase, the divider on the other); it has started at every point run. Each measure is taken from the enables' edge (the crossing of `cp_en` through half the supply):

| figure | rule |
|---|---|
| `bias_ns` | `vbn` within 1% of its final value |
| `rail_ns` | VREG within 2 mV of its final value |
| `preset_vctrl_ns`, `preset_vc1_ns` | VCTRL and `vc1` within half an LSB (1.11 mV) of the code's tap, the final value of the DAC's `tap` node |
| `dump_ns` | the pump's dump node within 5 mV of VCTRL, the pump window bench's start-up rule |
| `ring_first_ns` | the first differential swing of the ring, `outp − outn` from below −¼ to above +¼ of the final VREG |
| `ring_ns` | the start of the run of periods, to the end, within 1% of the final period (the mean of the last eight) |
| `latched` | fewer than eight differential swings in the last 3 ns, which a ring latched on one side or in its common mode gives |
| release state | VCTRL, `vc1`, VREG, `vbn`, dump − VCTRL at the release; the ring's frequency from the period around that moment, and its final frequency |

A final value is the limit of the last three 2 ns means of the record, extrapolated where they still decay; a run whose signal ends outside its band has no time for it (`*_missed = 1`), and its release state says where it stood. The measures are in `coctile/wakemeasure.py` with tests in `tests/test_wake.py`. `python3 -m benches.wake --corner C --temp T [--band B --code K] [--supply S ...] [--held | --whole]` prints every figure as `name = number`, by default for the N = 12 entry of the point: the band that the ring bench's records give for 3.0 GHz at that end and the code the SAR captures there (`ENTRIES` in the script), which has the highest rail current. It runs the short runs below at 0.95, 1 and 1.05 of the supply, `--held` the held-node runs alone, and `--whole` the whole wake at the nominal supply or at each `--supply`. The model bench calls `short_wake(point, band, code, pump, supplies, timed, beside)` at its own N = 12 entry, with the other supplies' runs in a thread of their own beside the nominal preset and start-up.

## Held-node leakage over 100 µs

Held-node bench, schematic (`python3 -m benches.wake --corner C --temp T --held --supply 1 --supply 0.95 --supply 1.05`), from the N = 12 entry's tap. Currents are into the held nodes at the start of the hold, at the point's supply; positive raises them.

| corner | temperature | code (tap, V) | VCTRL after 100 µs at 0.95 × supply (move, mV) | at 1.00 × | at 1.05 × | pump (nA) | DAC, both nodes (nA) | comparator (nA) | regulator (nA) | all at start (nA) | all at end (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 °C | 29 (0.3844) | 0.3838 (−0.7) | 0.3838 (−0.7) | 0.3838 (−0.7) | −0.155 | −0.078 | −0.085 | +0.008 | −0.309 | −0.296 |
| tt | 25 °C | 35 (0.3978) | 0.4033 (+5.5) | 0.4035 (+5.7) | 0.4037 (+5.9) | +4.70 | −0.090 | −1.96 | +0.016 | +2.66 | +2.55 |
| tt | 125 °C | 19 (0.3622) | 0.6254 (+263.1) | 0.6596 (+297.4) | 0.6939 (+331.7) | +324 | +36.9 | −39.9 | +0.043 | +321 | +0.012 |
| ss | −40 °C | 20 (0.3644) | 0.3642 (−0.3) | 0.3641 (−0.3) | 0.3636 (−0.9) | −0.096 | −0.044 | −0.057 | +0.007 | −0.190 | −0.186 |
| ss | 125 °C | 32 (0.3911) | 0.5956 (+204.5) | 0.6282 (+237.1) | 0.6608 (+269.7) | +259 | +37.6 | −28.5 | +0.029 | +268 | +0.378 |
| ff | −40 °C | 29 (0.3844) | 0.3832 (−1.2) | 0.3833 (−1.2) | 0.3833 (−1.2) | −0.216 | −0.119 | −0.117 | +0.011 | −0.442 | −0.422 |
| ff | 125 °C | 27 (0.3800) | 0.6550 (+275.0) | 0.6909 (+310.9) | 0.7267 (+346.7) | +391 | +33.6 | −53.2 | +0.049 | +371 | +0.003 |

`vc1` ends within 0.04 mV of VCTRL at every point, since R1 joins them. Cold, the nodes move by about a millivolt or less. At 25 °C they rise by 6 mV. At 125 °C the pump's leakage into its dump node, which the standby tie passes to VCTRL, carries them up to where the comparator's input switches take as much out, 0.60 to 0.73 V, 35 to 45 mV under the supply, and they settle there well inside the 100 µs, so a longer standby ends at the same level. At ss −40 °C the operating points at 0.95 and 1.05 of the supply converged only with the second and third resistance to ground of the bench’s list, 10 TΩ and 100 GΩ, against 1 TΩ elsewhere (`doc/notes/wake-standby-operating-point.md`).

## Wake from settled standby

Wake bench, schematic (`python3 -m benches.wake --corner C --temp T`, nominal supply unless stated), from the held-node levels of the table above, run when the logic's wake held 16 cycles and the bench raised the preset with the enables, so the release was 64 ns after them. Times are from the enables' edge. The 32-cycle wake that these runs led to is below them.

| point | VCTRL at the edge (V) | `bias_ns` | `rail_ns` | `preset_vctrl_ns` | `preset_vc1_ns` | `dump_ns` | `ring_first_ns` | `ring_ns` | latched | VCTRL / `vc1` − tap at the release (LSB) | dump − VCTRL at the release (mV) | `vbn` at the release, from final (%) | ring at the release / final (GHz) | inside 64 ns |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt −40 °C | 0.384 | 54.1 | 28.3 | 16.6 | 18.2 | 74.9 | 25.7 | 28.5 | no | −0.02 / −0.02 | −14.1 | −0.49 | 2.9489 / 2.9492 | yes |
| tt 25 °C | 0.403 | 57.1 | 26.5 | 16.3 | 18.1 | 74.3 | 21.9 | 25.5 | no | −0.04 / −0.04 | −11.9 | −0.62 | 2.9339 / 2.9347 | yes |
| tt 125 °C | 0.660 | 61.4 | 64.0 | 65.1 | 63.6 | 84.8 | 4.2 | 63.6 | no | −0.99 / +0.33 | +27.3 | −0.85 | 2.9715 / 2.9539 | no |
| ss −40 °C | 0.364 | 73.8 | 35.8 | 27.1 | 29.9 | 96.9 | 31.9 | 36.1 | no | −0.01 / −0.01 | −49.3 | −1.65 | 2.9357 / 2.9369 | no |
| ss −40 °C, 0.95 × 0.665 V | 0.364 | 73.8 | 35.9 | 28.7 | 31.0 | 97.9 | 32.6 | 36.0 | no | −0.02 / −0.01 | −51.4 | −1.65 | 2.9353 / 2.9365 | no |
| ss −40 °C, 1.05 × 0.665 V | 0.364 | 73.8 | 35.7 | 26.1 | 29.2 | 96.2 | 31.7 | 36.0 | no | −0.01 / −0.01 | −47.7 | −1.65 | 2.9405 / 2.9416 | no |
| ss 125 °C | 0.628 | 83.7 | 97.4 | missed | missed | missed | 21.4 | 94.9 | no | +27.87 / +33.38 | +12.9 | −2.50 | 3.5626 / 2.9476 | no |
| ff −40 °C | 0.383 | 37.8 | 21.5 | 10.6 | 11.8 | 56.6 | 19.1 | 21.4 | no | −0.01 / −0.01 | −1.9 | −0.06 | 2.9752 / 2.9753 | yes |
| ff 125 °C | 0.691 | 43.1 | 37.3 | 37.4 | 36.4 | 53.3 | 4.5 | 36.9 | no | −0.07 / −0.07 | +0.9 | −0.13 | 2.9582 / 2.9586 | yes |

The ss 125 °C run reached its 100 ns end, but the bench's first version stopped in its measure on the preset's miss; its figures are the present `benches.wake.measure` on that run's record. There VCTRL is still 2 mV from the tap at the end of the record, so its rail and ring times and its final frequency are those of the record's end, not of a settled wake. Where `inside 64 ns` is yes, every time but the dump node's lies inside the 64 ns; the dump node is not counted in it, since it matters to the pump's first pulses after the release rather than to the preset, and is given for the pump's open item (`pump-cold-wake` in `signoff/pending`).

The ring starts from its standby operating point without a kick at every point run and never latches: the first differential swing comes when VREG passes about 0.2 V, 19 to 33 ns after the edge where VCTRL was held (cold and 25 °C), and 4 ns after it at 125 °C, where the rail starts from the leaked level. Its differential swing is 0.37 to 0.40 V, the whole rail, and the outputs' common mode stays within 33 to 54 mV of half the rail.

The start-up fits inside the 64 ns at tt −40 °C, tt 25 °C, ff −40 °C and ff 125 °C. Elsewhere the release sees three shortfalls:

| finding | where | what the release sees | cause | record |
|---|---|---|---|---|
| the bias | ss −40 °C (74 ns), ss 125 °C (84 ns) | `vbn` 1.7% and 2.5% under its final value; VREG is already within 0.1 mV of its own (ss −40 °C), so the regulator's tail current only sets its bandwidth for the first cycles | the 10 µA input alone charges `vbn`'s decoupling, the regulator's bias filter (0.5 pF through 20 kΩ) and the mirrors' gates | `doc/design/cp.md` (bias) |
| the pump’s dump node | every point but the ff ones; 49 mV under VCTRL at ss −40 °C, 12 to 14 mV at tt −40 and 25 °C, 27 mV over it at tt 125 °C | the first UP and DN pulses after the release steer a current whose trim and dump are still settling | the dump follower’s wake (`doc/notes/cp-cold-wake.md`), 75 to 98 ns here (53 and 57 ns at ff) against 64 ns | `pump-cold-wake` |
| the preset from the leaked level | tt 125 °C (65 ns, VCTRL 1.0 LSB under the tap at the release) and ss 125 °C (VCTRL 28 LSB and `vc1` 33 LSB over it, the ring 21% fast) | the loop releases far from the code at ss 125 °C, so the wake's pull-in starts from a 62 mV error | the held nodes rise to 0.60 to 0.73 V in standby at 125 °C and the preset buffer slews C1 at 2.5 mV/ns at ss | `doc/notes/wake-hot-preset.md` |

The preset also starts in the wrong direction at every point: the string is cut in standby, its taps sit at 0.03 to 0.13 V at the edge, and the buffer follows the tap up, so at ss −40 °C VCTRL first falls from 0.364 to 0.319 V over 15 ns (`doc/notes/wake-preset-tap.md`). It costs time inside the 64 ns and pulls the rail and the ring's first cycles low.

No block was changed. The fixes lie in the sequence and the pump, as the notes say: hold VCTRL and `vc1` through standby with the preset buffer or stop the pump's standby leak (the hot preset), raise `dac_en` a cycle or two before `preset` (the dip), and the pump's dump follower, which stands open.

The supply moved 5% either way at ss −40 °C moves every time by at most 1.6 ns and the final frequency by 0.16%, because VCTRL moves by under 1 mV over the cold standby and the DAC's tap does not move with the supply. At 125 °C the supply moves the level that standby leaves by ±33 to ±36 mV (the held-node table), and so the preset's step.

## The 32-cycle wake

With 16 cycles the start-up fitted at four of the seven points, and at ss 125 °C the loop was released 28 LSB from the code with the ring 21% fast, which the model turns into a 752 ns wake (`doc/notes/wake-hot-preset.md`). The logic's wake now holds the preset for 32 cycles, and the bench raises the preset a reference cycle after the enables, as the request cycle does, so the release comes 132 ns after them. At the point that needed it most:

| point | `bias_ns` | `rail_ns` | `preset_vctrl_ns` | `preset_vc1_ns` | `dump_ns` | `ring_ns` | latched | VCTRL / `vc1` − tap at the release (LSB) | dump − VCTRL at the release (mV) | ring at the release / final (GHz) | inside 132 ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss 125 °C | 83.6 | 100.0 | 108.5 | 106.2 | 125.5 | 99.4 | no | −0.13 / −0.13 | +3.4 | 2.9570 / 2.9569 | yes |

Run by `python3 -m benches.wake --corner ss --temp 125` at commit 614b9ef, the whole wake that `--whole` now runs (schematic, 19.0 CPU minutes, beside the sign-off). Every other point of the table above already had every time under 98 ns, inside the 132 ns, but was not run again with the new sequence.

## Short runs at every point

The whole wake costs 13 to 19 CPU minutes a supply, so the model bench builds the wake at each temperature end from three short runs instead: the held-node run and the preset run at 0.95, 1 and 1.05 of the supply, and the start-up run at the nominal supply. The split follows the circuit. The pump, its bias, the filter and the DAC do not depend on the ring, because the regulator's input and `vbn` carry only gates, so the preset run needs no ring and takes a 200 ps step. The ring needs the 5 ps step, but only over its own start-up, which with VCTRL held at its release level ends some 37 ns after the enables at ss. The supply moves the wake through the held level and the preset, so the start-up runs at the nominal supply alone and the model moves no band with the supply. The preset run starts from the held-node run's levels at its own supply, and the start-up run holds VCTRL where the nominal preset run leaves it 1 ns after the release. Both take the held-node run's standby state as their starting guess (`doc/notes/wake-short-runs.md`).

| figure | run | rule |
|---|---|---|
| `bias_ns` | preset | `vbn` within 1% of its final value |
| `preset_vctrl_ns`, `preset_vc1_ns` | preset | VCTRL and `vc1` within half an LSB of the tap's final value |
| `dump_ns` | preset | the dump node within 5 mV of VCTRL |
| release state | preset | VCTRL and `vc1` less the tap's final value, dump − VCTRL and `vbn`, 1 ns after the preset falls at the release |
| `rail_ns` | start-up | VREG within 2 mV of its final value |
| `ring_first_ns`, `ring_ns`, latched | start-up | as in the whole wake; a run with fewer than eight swings in its last 3 ns of 96 ns is latched |
| ring at the release | both | the ring's frequency against `vbn` over the start-up run's last 6 ns, where only `vbn` still moves it, taken to `vbn` at the release and to its final value from the preset run, as a share of the second |

The final values of the preset run are taken over the three 2 ns stretches before the release, and those of the start-up run over its last three. The bias is still rising when the start-up run ends (1% at 74 to 84 ns at ss), which is why the ring's share is carried along `vbn` rather than read at the end of the run. Because `vbn` at the release lies within 0.4 mV of its final value, the share hardly depends on the fitted slope.

Model bench, schematic (`python3 -m benches.model --corner ss --temp 125` and `--corner ss --temp -40` at commit 685d8cc, N = 12 entry of the model's own calibration: band 0, code 32 at 125 °C and code 20 at −40 °C, pump code 10). Times are from the enables' edge.

| point | supply | held level (V) | `bias_ns` | `preset_vctrl_ns` | `preset_vc1_ns` | `dump_ns` | VCTRL / `vc1` − tap at the release (LSB) | dump − VCTRL at the release (mV) | ring at the release |
|---|---|---|---|---|---|---|---|---|---|
| ss 125 °C | 0.95 | 0.5954 | 83.5 | 117.2 | 117.0 | 130.1 | −0.20 / −0.17 | +4.17 | −0.017% |
| ss 125 °C | 1.00 | 0.6281 | 83.5 | 107.6 | 105.4 | 124.5 | −0.12 / −0.12 | +2.99 | −0.017% |
| ss 125 °C | 1.05 | 0.6606 | 83.6 | 99.9 | 97.6 | 121.7 | −0.09 / −0.08 | +2.51 | −0.017% |
| ss −40 °C | 0.95 | 0.3641 | 73.8 | 30.4 | 31.5 | 98.0 | −0.01 / −0.01 | −0.15 | −0.003% |
| ss −40 °C | 1.00 | 0.3641 | 73.8 | 27.6 | 30.4 | 97.0 | −0.01 / −0.01 | −0.13 | −0.003% |
| ss −40 °C | 1.05 | 0.3641 | 73.8 | 25.6 | 29.7 | 96.2 | −0.01 / −0.00 | −0.11 | −0.003% |

| point | VCTRL held (V) | `rail_ns` | `ring_first_ns` | `ring_ns` | latched | settled ring (GHz) | run |
|---|---|---|---|---|---|---|---|
| ss 125 °C | 0.3899 | 41.1 | 23.5 | 36.7 | no | 2.9530 | 48 ns |
| ss −40 °C | 0.3639 | 34.9 | 31.9 | 36.4 | no | 2.9431 | 48 ns |

Every time but the dump node's lies inside the 132 ns at both points and every supply, and the latest is the preset at 0.95 of the supply at ss 125 °C, 117.2 ns. Against the whole wake of the same sequence at ss 125 °C (the table above) the preset run gives the bias within 0.1 ns, the preset within 0.9 ns, the dump node within 1 ns and the release state within 0.01 LSB and 0.4 mV. The rail and ring times differ by design: in the whole wake the rail follows the preset down from the held level until 100 ns, while the start-up run holds VCTRL at the release level and shows the start-up alone. At ss −40 °C VCTRL still first dips while the DAC's string comes up, now by 30 to 42 mV (0.95 to 1.05 of the supply, lowest at 16 to 18 ns), against 45 to 49 mV when `dac_en` and `preset` rose together, because the tap is only at 0.09 V when the preset starts a cycle after `dac_en` (`doc/notes/wake-preset-tap.md`).

## Run time

CPU minutes from the bench's own `cpu_minutes` line, each run alone beside one other bench of the same size:

| run | CPU minutes |
|---|---|
| held nodes, one supply | 0.1 to 0.2; 0.7 where the operating point is repeated with the next resistance (ss −40 °C at 0.95 and 1.05) |
| wake whose operating point failed at 10 GΩ and ran at 1 GΩ | 14.3 (tt 25 °C) |
| wake, 100 ns at 5 ps, with its held-node run | 12.7 (ss −40 °C), 13.8 (ff 125 °C), 14.2 (tt 125 °C) |
| wake that stopped at 5 ps and ran again at 4 ps | 15.4 (ss −40 °C at 1.05), 17.6 (tt −40 °C), 19.2 (ff −40 °C) |
| held nodes and three wakes at ss −40 °C (0.95, 1.00 and 1.05 of the supply) | 41.4 |
| short runs in the model bench, ss 125 °C: held nodes at three supplies, preset at three, start-up | 0.23, 0.56, 2.25; 3.04 in all |
| short runs in the model bench, ss −40 °C, two preset runs repeated at 100 ps | 0.32, 1.00, 1.80; 3.12 in all |

A wake run is about 20,000 time points of the whole IP at 35 to 40 ms each. The step is held at 5 ps from the start, since a larger step stopped at the wake edge, and the ring runs at about 3 GHz from its first swing to the end; the 100 ns window is set by the bias, whose 1% point comes at 74 ns at ss −40 °C and 84 ns at ss 125 °C. Three wakes at one point therefore take about twenty times the two CPU minutes that the model bench can add at each of its seven points. The short runs split the work at the ring, as above. The start-up run is most of their cost. On the loop decks' charge tolerance it took 13,000 to 15,000 time points over 48 ns, and 117 to 310 CPU seconds with the damped repeats of the cold points; on the default tolerance at a 4 ps step, with the divider's clock pins on `clkdiv`, it takes 12,139 points and 103 to 136 CPU seconds at every temperature end (`doc/notes/wake-short-runs.md`). At ss they take 3.0 to 3.1 CPU minutes a point (the model bench by hand, beside other engineers' runs), over the 2 minutes that the model bench's budget leaves them. The start-up run's 46,000 Newton iterations at ss 125 °C took 84 to 135 CPU seconds in three runs as the machine's load moved.

In the sign-off of commit 56bdb67 (`.ci/run` on a clean clone, model from schematic short runs, the pump with its sixteen-unit replica) the model bench ran the short runs at all six temperature ends. None latched, and the wake relocks as follows; `wake_relock_ns` is the worse of the two cases at each point.

| point | `wake_startup_ns` | same ratio (ns) | ratio written in standby after a table of the other end (ns) | `wake_relock_ns` | short runs' CPU seconds: held nodes, preset, start-up |
|---|---|---|---|---|---|
| tt −40 °C | 54.1 | 272 | 476 (N = 11 to 6) | 476 | 9.8, 96.4, 287.1 |
| tt 125 °C | 74.0 | 168 | 440 (N = 11 to 7) | 440 | 19.1, 33.7, 129.2 |
| ss −40 °C | 73.8 | 256 | 656 (N = 12 to 7) | 656 | 59.3, 109.9, 116.8 |
| ss 125 °C | 117.1 | 172 | 576 (N = 11 to 6) | 576 | 11.6, 39.6, 117.4 |
| ff −40 °C | 37.9 | 264 | 384 (N = 10 to 6) | 384 | 10.1, 65.6, 309.7 |
| ff 125 °C | 44.2 | 236 | 376 (N = 11 to 6) | 376 | 16.1, 42.5, 210.3 |

A wake at the same ratio meets the 300 ns at every point. With the drift rule referred to the calibration a ratio written in standby after a table of the other end is preset within 1.7 codes of its level, and the worst wake of the sign-off of commit 333c5ea is 252 to 328 ns, over 300 ns at tt −40 °C and at both ends of ss, where the capture's truncation and the rule preset under the level (model, `doc/design/model.md`, `coctile:spec:wake_relock`).

## What was not run

The whole wake at 0.95 and 1.05 of the supply was run at ss −40 °C alone, and the whole wake with the 32-cycle sequence only at ss 125 °C; no whole wake goes through the release, since its deck never takes `preset` low. The short runs were run through the model by hand at ss 125 °C and ss −40 °C, and in the sign-off at all six temperature ends (above); the start-up run now runs undamped at every temperature end, and its times were checked by halving its step there (`doc/notes/wake-short-runs.md`). The start-up runs at the nominal supply alone, so the supply's move of the ring at one VCTRL (+0.16% at 1.05 of the supply at ss −40 °C in the whole wake) is not in the model's wake. The detector is static levels in reset, not the block, in every deck. The comparator stays clocked low through the wake, as the logic leaves it until the first capture, and the preset run leaves it out. No mismatch was run, so the ring's start relies on the asymmetry of its loads; a drawn ring has device mismatch as well, which only makes the start surer. The start-up run loads `clkdiv` with a capacitor for the divider's clock pins, 0.86 fF, their charge a swing at tt (0.73 to 1.05 fF over the corners), not with the divider itself.

## The wake through the release

In the standby that the design moves to, the pump stays enabled with the detector in reset, and the DAC stays enabled with its buffer holding VCTRL and `vc1` at the running entry's code, so only the regulator and the ring start at the wake. The whole-IP deck `benches/wake_release.sp` runs that wake on transistors through the release and 20 reference cycles past it, with the detector block in the loop, and `python3 -m benches.wake_release --corner C --temp T [--held K --code K] [--parameters FILE]` runs it, reads the divided clock's edges against the reference's and, given the model parameters of the point, runs the model's wake beside it (`make -j2 wake-through WAKE_MODEL=FOLDER` runs both points). The measure is in `coctile/releasemeasure.py` with tests in `tests/test_wake_release.py`.

| bench | circuit | run |
|---|---|---|
| wake through the release | the analog top (`blocks/coctile.sp`, every block on transistors, the detector included) with `cp_en` and `dac_en` high, `presetc1`, the comparator's clock and swap and `sense` low, the N = 12 entry's band, code and pump code and the divider at N = 12, all through 1 kΩ; the reference at 250 MHz throughout, `reg_en` from its reference edge and `preset`, `pfd_rst` and `div_rst` from the release edge, each through its own bench driver 30 ps after the edge; the tile clock's `BUFx12f_ASAP7_75t_R` and 10 fF on `clkout`; `ibias` from the product's bias source, `vref` 0.5 V through 100 Ω with 2 pF | standby operating point with the regulator off, the pump enabled with the detector in reset and the buffer holding VCTRL and `vc1` at the held code; the request edge one reference cycle in, loading the target code (the held one for an unchanged ratio); the release 17 reference cycles (68 ns) later; 20.5 reference cycles past it; trap integration on the loop decks' charge tolerance of 1e-18 C at 4 ps largest step |

Each reference cycle after the release opens on a reference edge; its feedback period runs from the feedback edge before to the one that closes it, and its frequency error is the reference period over that period, less one. The first cycle has no feedback edge before it, so it has a phase error but no period. The ring's mean frequency over each reference cycle, counted from `clkout`'s edges, is the model's own cycle frequency, and is given beside it. The model's rule of relock (within 0.1% of N × 250 MHz for good, taken as 40 cycles in a row within a quarter of it) is applied to the measured cycles; 20 cycles cannot show 40 in a row, so the runs give the end of the last cycle outside 0.1% and not a wake time. The model's wake starts from the same release state, VCTRL and `vc1` 1 ns after the preset falls less the tap's level over the 2 ns before it, with the ring settled on its rail (share 1), on the model parameters of the last sign-off's model bench at the point, with 16 wake cycles; its times are from the regulator's enable, the release 68 ns after it.

Wake-through bench, schematic, N = 12 entry at its own code (held code = target code, an unchanged ratio), `python3 -m benches.wake_release --corner ss --temp T --parameters FILE` on the deck of commit efecf50, with the figures from the present script's `--reread` of those two records, beside the model on the copies of the last sign-off's model parameters at the point; the model's columns come from `coctile.loopmodel.wake` on them. Times are from `reg_en`'s rise; the release edge is 67.97 ns after it, since `reg_en` crosses half the supply 31 ps after its reference edge.

| point | band, code, pump code | VCTRL / `vc1` − tap at the release (LSB) | tap (V) | ring over the last cycle before the release | first feedback edge after its reference edge (ps), schematic / model | largest error after the release, schematic / model | error at cycle 20, schematic / model | end of the last cycle outside 0.1%, schematic (ns) | model's wake to 0.1% for good (ns) | time points | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss −40 °C | 0, 20, 10 | −0.01 / −0.01 | 0.36391 | 2.9487 GHz (−1.71%) | 228 / 107 | +0.170% / +0.116% | +0.154% / +0.115% | 148.2, cycle 20, the run's end | 172 | 124,547 | 50.9 |
| ss 125 °C | 0, 32, 10 | −0.12 / −0.12 | 0.39016 | 2.9668 GHz (−1.11%) | 132 / 84 | +0.120% / +0.072% | +0.097% / +0.048% | 140.1, cycle 18 | 80 | 94,301 | 39.8 |

Neither run shows its frequency within 0.1% for good: 20 cycles cannot hold the model's 40 in a row within a quarter of it, and at ss −40 °C the last cycle is still 0.154% fast. At ss 125 °C cycles 19 and 20 lie inside 0.1% on the loop's slow tail, which falls by about a fifth over the last eight cycles (a time constant near R1·C1, 158 ns), so the 140.1 ns is the wake to 0.1% only if that tail holds, which the run is too short to show. The model's own last cycle outside 0.1% inside the 20 is 148 ns at ss −40 °C and 80 ns at ss 125 °C.

Frequency error from N × 250 MHz by reference cycle after the release (%), and the phase error (ps), the feedback edge less the reference edge that closes the cycle; the schematic's feedback column is the feedback period that ends on that edge, its ring column the ring's mean frequency over the reference cycle, which is what the model's cycle gives.

| cycle | ss −40 °C feedback | ring | phase | model | model phase | ss 125 °C feedback | ring | phase | model | model phase |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | — | −1.697 | +228 | −1.252 | +107 | — | −1.067 | +132 | −0.517 | +84 |
| 2 | −0.971 | −0.995 | +267 | −0.910 | +143 | −0.696 | −0.703 | +160 | −0.313 | +97 |
| 3 | −0.508 | −0.524 | +288 | −0.637 | +169 | −0.384 | −0.391 | +175 | −0.126 | +102 |
| 4 | −0.244 | −0.254 | +298 | −0.438 | +186 | −0.187 | −0.191 | +183 | −0.022 | +103 |
| 5 | −0.089 | −0.096 | +301 | −0.291 | +198 | −0.063 | −0.066 | +185 | +0.032 | +101 |
| 6 | +0.006 | +0.002 | +301 | −0.182 | +205 | +0.013 | +0.011 | +185 | +0.057 | +99 |
| 7 | +0.066 | +0.062 | +298 | −0.100 | +209 | +0.061 | +0.059 | +182 | +0.069 | +96 |
| 8 | +0.104 | +0.101 | +294 | −0.039 | +210 | +0.090 | +0.089 | +178 | +0.072 | +93 |
| 9 | +0.127 | +0.124 | +289 | +0.006 | +210 | +0.106 | +0.105 | +174 | +0.072 | +90 |
| 10 | +0.145 | +0.143 | +283 | +0.040 | +208 | +0.114 | +0.113 | +170 | +0.070 | +88 |
| 11 | +0.158 | +0.156 | +277 | +0.065 | +206 | +0.119 | +0.119 | +165 | +0.067 | +85 |
| 12 | +0.162 | +0.161 | +270 | +0.083 | +202 | +0.120 | +0.120 | +160 | +0.065 | +82 |
| 13 | +0.170 | +0.168 | +264 | +0.095 | +198 | +0.119 | +0.119 | +155 | +0.062 | +80 |
| 14 | +0.170 | +0.169 | +257 | +0.104 | +194 | +0.117 | +0.116 | +151 | +0.060 | +77 |
| 15 | +0.169 | +0.167 | +250 | +0.110 | +190 | +0.114 | +0.114 | +146 | +0.057 | +75 |
| 16 | +0.168 | +0.166 | +243 | +0.114 | +185 | +0.112 | +0.111 | +142 | +0.055 | +73 |
| 17 | +0.168 | +0.166 | +237 | +0.115 | +181 | +0.108 | +0.108 | +137 | +0.053 | +71 |
| 18 | +0.162 | +0.161 | +230 | +0.116 | +176 | +0.104 | +0.103 | +133 | +0.051 | +69 |
| 19 | +0.161 | +0.160 | +224 | +0.116 | +171 | +0.100 | +0.099 | +129 | +0.050 | +67 |
| 20 | +0.154 | +0.152 | +218 | +0.115 | +167 | +0.097 | +0.097 | +125 | +0.048 | +65 |

The schematic and the model differ in three ways, all at the release:

| what differs | ss −40 °C | ss 125 °C | why |
|---|---|---|---|
| the ring's first cycle | −1.70% against −1.25% | −1.07% against −0.52% | the model presets to its ideal tap (0.32 V plus the code's LSBs) and adds the release state to it, while the string's tap in the IP settles 0.53 and 0.95 mV under it, 0.34 and 0.31% of frequency at the model's gain; the rest, 0.11 and 0.28%, is the ring in the IP at the release's VCTRL running under the model's band curve there, which these runs do not trace further |
| the release delay | the first feedback edge 228 ps after its reference edge, 160 ps once the ring's first cycle is taken out, against the model's 56 ps | 132 and 89 ps against 64 ps | the bench's release reaches the divider 30 ps after the edge through a driver, and the divider restarts from that; the model's release delay comes from the divider restart bench |
| the pump's bias | `vbn` 0.250 V in standby, 0.397 V at the release, 0.400 V at the run's end | 0.235, 0.381 and 0.387 V | in standby the regulator's bias switch grounds its filter node, which takes more than the 10 µA input from `vbn` through the 20 kΩ filter resistor, so the enabled pump still starts from a collapsed bias and `vbn` recovers only after `reg_en` rises (`doc/notes/wake-standby-pump-bias.md`) |

The first two start the loop 1.4 and 2.1 times as far from its frequency and its first feedback edge 121 and 48 ps later, so the phase error grows to 301 and 185 ps against the model's 210 and 103 ps, and the charge it puts on C1 lifts the overshoot to +0.170 and +0.120% against +0.116 and +0.072%, on the filter zero's slow tail. Within the error's first cycles the schematic's feedback periods and its ring's mean frequency agree within 0.03%, so the measure itself does not part them.

The short run that timed the deck, 10 ns from the operating point at ss −40 °C, took 69 CPU seconds, 6.9 CPU seconds a simulated ns with the ring off and the operating point in it; the whole runs took 15.5 (ss 125 °C) and 19.9 (ss −40 °C) CPU seconds a ns over their 155 ns, each on one core beside the other. The run from another held code, a ratio written in standby (`--held K --code K`), and the other corners, the supply's ends and mismatch were not run.
