# Model: a hop from a table of the other temperature end took 724 ns at ss 125 °C

With the table calibrated at −40 °C and the tile at 125 °C, the hop from N = 11 to N = 6 first relocked in 724 ns, over the specification's 600 ns. The run was `python3 -m benches.model --corner ss --temp 125`, model figures from block runs of the schematic at ss, with the pump of that time from the loop bench's operating point and the 7.5 MHz target.

Two causes added. First, the pump code chosen at −40 °C was about half the one that 125 °C needs (code 4 against 7 at N = 6), because the pump's unit current then moved only from 1.87 to 2.01 µA between the ends while the ring's gain halves, so the loop that had to pull in ran at about half its bandwidth. Second, the bands' levels move by different amounts between the ends: at ss the stored code of each ratio's band, captured again at 125 °C, moves by 1 code (N = 6, band 3) to 15 codes (N = 11, band 1). The logic adds the drift of the ratio it is locked at to every other entry, so the hop from N = 11 presets N = 6 fourteen codes (31 mV) above its level, about 7% of its frequency.

| ratio | band at −40 °C | code stored at −40 °C | that band's code at 125 °C | drift (codes) |
|---|---|---|---|---|
| 6 | 3 | 27 | 28 | 1 |
| 7 | 3 | 36 | 44 | 8 |
| 8 | 2 | 31 | 39 | 8 |
| 9 | 2 | 39 | 53 | 14 |
| 10 | 1 | 29 | 39 | 10 |
| 11 | 1 | 36 | 51 | 15 |
| 12 | 0 | 20 | 32 | 12 |

The first cause was removed in the pump, whose current now rises 1.98 times from −40 to 125 °C (1.15 to 2.28 µA a code at 0.39 V), so the carried code is within a code or two of the one calibrated at 125 °C. The same hop then relocked in 608 ns at the 7.5 MHz target and in 588 ns at the 8.5 MHz target, 12 ns inside the limit. The second cause is unchanged and is in the drift correction, which assumes that every band moves alike; a correction for each band, or one that follows each entry's own level, would need the ring bench's two ends to set it. The model is not changed.

With the ring bench's later runs, whose frequencies read 0.02 to 0.25% lower, the sign-off gives 600 ns for the same hop at ss 125 °C, no margin, and at ss −40 °C, where signoff does not hold the row, the hop from the table calibrated at 125 °C takes 684 ns (N = 12 to N = 7), over the 600 ns. Both come from the same cause, and the fix belongs in the logic's drift correction with a model of each band's drift; it stands in `signoff/pending` as `hop-cold-table`.

The model now presets a table of the other end by the drift rule of the logic's new drift registers: each entry referred to the temperature reading at its calibration and moved by its own slope and curvature to the present reading, whatever ratio runs (`doc/design/model.md`, Drift rule). With it the hop from the table of 125 °C at ss −40 °C relocks in 244 ns (N = 6 to 7) against 596 ns, and the one from the table of −40 °C at ss 125 °C in 192 ns (N = 6 to 10) against 516 ns, with preset errors of at most 0.86 and 1.65 codes; a chain of 1,000 random hops with standby entries and temperature moves between the ends gives the same worsts. The runs were `python3 -m benches.model --corner ss --temp -40` and `--temp 125` at commit 7f580b1, model figures from block runs of the schematic, with a stand-in temperature reading until the sensor's bench is built. The logic's side is not in these runs.
