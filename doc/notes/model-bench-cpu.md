# Model: the bench ran over its CPU budget

In the last sign-off the `model` bench (`python3 -m benches.model`) took 5.8 to 10.7 CPU minutes a point against the architecture's 5, and 14.8 to 15.8 at ss 125 °C, with the impulse and noise runs, against 15. The ring curves were most of it: each temperature end takes 15 to 21 ring runs (five to seven bands at three levels, 258.5 s at tt 25 °C), and every point at a temperature end runs both ends.

Three of its costs lay in the bench itself, and each is cut.

- The first ring run of an end is sized from the kit's typical tuning with a spread of 1.35, and the bench began with band 4 at code 51. That run is 1.42 times the typical frequency at ff −40 °C and 0.72 times it at ss 125 °C, outside the spread, so it was repeated; at ff −40 °C the repeat stopped too and the band's three levels were run again one call each. Band 2 at code 32 lies between 0.78 (ss 125 °C) and 1.30 (ff −40 °C) times the typical at every corner and both temperature ends, and the bench now starts there. Band 2 is in use at every point.
- The other end's pump was run at three levels, while its parameters serve only its own calibration's loop-gain reading and the temperature move. The reading's level, the tap of code 4 plus the pump's drop across R1, lies on one side of 0.39 V at most points, and the reading interpolates only between mid-window and the window end on that side. The bench now runs mid-window and the side or sides that the reading reaches at R × 0.8, 1.0 and 1.2 (with 2 mV to spare), which gives the same loop-gain reading and pump codes as three levels. It saves one pump run at tt −40 and 125 °C, at ss 125 °C (whose other end, ss −40 °C, takes 20 to 30 s a run because of the pump's cold wake) and at ff −40 °C; at ss −40 °C and ff 125 °C the readings lie on both sides and all three are run. The temperature move takes the two ends' pump curves at every level of either.
- The PFD's reset pulse was timed at the second of two coincident edge pairs, 4.2 ns at 1 ps steps. The first pair gives it within 0.2 ps (54.18 against 54.00 ps at tt, 73.67 against 73.61 at ss, 41.72 against 41.55 at ff) in half the CPU time (about 4 s against 8). A 2 ps largest step instead moved it by 0.3 ps.

Measured and not taken:

| cut | saving | why not |
|---|---|---|
| only the bands in use | one run, band 0 at code 32 at tt 25 °C | the calibration counts every band that its binary search visits at code 32, and the band found and its slower neighbour at codes 13 and 51; the seven ratios span twice the frequency, about one band each, so they touch bands 0 to 6 at tt, 1 to 7 at ff and 0 to 4 at ss, nearly all at all three codes, and the other end's chosen bands are needed at this end for the carried codes and the hops from its table |
| the other end's curves as lines through codes 13 and 51 | a third of its ring runs | bands and pump codes keep, but one or two stored DAC codes of its table move by one and `hop_relock_ns` by up to 8 ns (588 to 580 ns at ss 125 °C, 464 to 472 at tt 125 °C), with 12 ns of margin at ss |
| both ends as lines | a third of all ring runs | `bw_max_mhz` moves by up to 0.17 MHz (10.16 to 9.99 at ss −40 °C) and the hops by 16 ns, because Kvco becomes the secant |
| the other end's pump at mid-window alone | one more pump run | no figure moved at ss, tt 125, ff 125 or ss −40 °C, but the reading's half-LSB steps are 1.1 mV and the current moves up to 0.6% across its offset from 0.39 V, which does not prove a code unchanged |
| a shorter divider release run | 5 to 10% of its 25 to 40 s | `benches.div.release_delay` fixes its four held cycles; one cycle less of its low time is 5% |

The line cases were run from the sign-off's parameter files (`--from` with `--other`, model), at ss 125 and −40 °C, tt 125 °C and ff 125 °C.

After the change the bench was run by hand at each point (`python3 -m benches.model --corner C --temp T`, schematic block runs and the model, one thread each, with up to five other runs on the machine). With the ring bench before its two-cycle runs, the printed figures are the sign-off's but for `bw_min_mhz` at tt 25 °C (6.933 against 6.932 MHz), `bw_max_mhz` at ff −40 °C (10.467 against 10.470) and `pm_min_deg` at ss 125 °C (55.66 against 55.67°): the first run's new size moves some ring frequencies by up to 0.15%, and the reset pulse is 0.06 to 0.18 ps wider. `jitter_rms_ps` (3.328 ps) and every `hop_relock_ns` are unchanged there.

| point | ring bench | ring runs, this end and the other | pump runs | CPU minutes (block runs + model) | in the last sign-off |
|---|---|---|---|---|---|
| tt 25 °C | before its two-cycle runs | 21 | 3 | 4.9 (281.7 + 13.7 s) | 5.8 |
| ff −40 °C | before its two-cycle runs | 21 and 21 | 3 and 2 | 9.8 (565.4 + 21.8 s) | 10.7 |
| ss 125 °C, with the noise runs | before its two-cycle runs | 15 and 15 | 3 and 2 | 12.5 (731.6 + 20.3 s, noise 326.0 s) | 15.8 |
| tt 25 °C | two-cycle runs, before their commit 0ca8c56 | 21 | 3 | 3.6 (203.7 + 12.1 s) | 5.8 |
| tt −40 °C | at 0ca8c56 | 21 and 21 | 3 and 2 | 4.9 (273.4 + 20.6 s) | 9.3 |
| tt 125 °C | at 0ca8c56 | 21 and 18 | 3 and 2 | 5.7 (325.1 + 19.8 s) | 8.6 |
| ss −40 °C | at 0ca8c56 | 15 and 15 | 3 and 3 | 5.7 (318.0 + 26.1 s) | 8.3 |
| ss 125 °C, with the noise runs | at 0ca8c56 | 15 and 15 | 3 and 2 | 10.6 (610.7 + 24.0 s, noise 303.1 s) | 15.8 |
| ff −40 °C | at 0ca8c56 | 21 and 21 | 3 and 2 | 6.3 (349.0 + 26.6 s) | 10.7 |
| ff 125 °C | at 0ca8c56 | 21 and 18 | 3 and 3 | 4.9 (274.4 + 19.1 s) | 10.6 |
| tt 25 °C | at 372e68b | 21 | 3 | 3.1 (171.7 + 11.7 s) | 5.8 |
| ff −40 °C | at 372e68b | 21 and 21 | 3 and 2 | 5.6 (318.1 + 20.6 s) | 10.7 |

The CPU seconds of the same runs move by 10 to 15% with the machine's load (the baseline at tt 25 °C took 262 s and the same runs 295 s an hour later, and ss −40 °C 5.8 and 5.7 minutes in two runs), so each change's saving is given above in runs: the first-run order spares a repeated run at ss 125 °C and the repeats and the one-level calls at ff −40 °C (about 10 to 30 s), the other end's pump one run at four of the six points at a temperature end (8 s, and 30 to 40 s at ss 125 °C, whose other end is ss −40 °C), and the PFD about 4 s at every point. The ring bench's two-cycle runs gave the most, 40% of the ring curves. The points at a temperature end stay at 4.9 to 6.3 CPU minutes by hand, against 5: 30 to 42 ring runs at 5 to 7 s each are 2.8 to 4.6 minutes alone, beside 30 to 80 s of pump runs, 25 to 40 s of the divider's release and 20 to 27 s of the model, and the sign-off's eight points side by side took about 30% more CPU time than these runs (347 against 262 s at tt 25 °C for the same runs).

With the ring bench at 0ca8c56 the figures moved by that bench's own change, whose frequencies lie 0.1 to 0.3% lower, through the pump codes and stored DAC codes that the calibration rounds (at ss −40 °C the 125 °C table's pump code for N = 6 and 7 at R × 1.0 fell from 9 to 8). Last sign-off against these runs:

| point | `bw_min_mhz` | `bw_max_mhz` | `pm_min_deg` | `hop_relock_ns` | `hop_edge_preset_ns` | `jitter_rms_ps` |
|---|---|---|---|---|---|---|
| tt 25 °C, before the commit | 6.932, 6.926 | 9.945, 9.929 | 61.82, 61.81 | 292, 292 | 680, 680 | |
| tt −40 °C | 6.451, 6.450 | 10.244, 10.234 | 61.78, 61.78 | 504, 516 | 744, 744 | |
| tt 125 °C | 7.024, 7.017 | 11.176, 11.157 | 58.24, 58.27 | 464, 464 | 628, 628 | |
| ss −40 °C | 6.419, 6.176 | 10.162, 10.172 | 61.71, 61.70 | 680, 684 | 1064, 1064 | |
| ss 125 °C | 7.293, 7.151 | 11.563, 11.444 | 55.67, 55.66 | 588, 596 | 820, 820 | 3.328, 3.329 |
| ff −40 °C | 6.675, 6.647 | 10.470, 10.243 | 62.06, 62.04 | 416, 412 | 648, 648 | |
| ff 125 °C | 7.000, 6.990 | 10.895, 10.870 | 58.36, 58.40 | 408, 404 | 512, 512 | |

At 372e68b tt 25 °C printed the figures of its row above and ff −40 °C the same but `bw_max_mhz` 10.219. `hop_relock_ns` at ss 125 °C is then 4 ns under its 600 ns. `hops_stale` is 0 everywhere.
