# Model: a hop from a table of the other temperature end took 724 ns at ss 125 °C

With the table calibrated at −40 °C and the tile at 125 °C, the hop from N = 11 to N = 6 relocked in 724 ns, over the specification's 600 ns. The run was `python3 -m benches.model --corner ss --temp 125`, model figures from block runs of the schematic at ss, with the pump from the loop bench's operating point and the regulator from the loop bench's ac deck.

Two causes add. First, the bands' levels move by different amounts between the ends: at ss the stored code of each ratio's band, captured again at 125 °C, moves by 1 code (N = 6, band 3) to 15 codes (N = 11, band 1). The logic adds the drift of the ratio it is locked at to every other entry, so the hop from N = 11 presets N = 6 fourteen codes (31 mV) above its level, about 7% of its frequency. Second, the pump code chosen at −40 °C is about half the one that 125 °C needs (code 4 against 7 at N = 6), because the pump's unit current moves only from 1.87 to 2.01 µA between the ends while the ring's gain halves, so the loop that has to pull in is at about half its bandwidth.

| ratio | band at −40 °C | code stored at −40 °C | that band's code at 125 °C | drift (codes) |
|---|---|---|---|---|
| 6 | 3 | 27 | 28 | 1 |
| 7 | 3 | 36 | 44 | 8 |
| 8 | 2 | 31 | 39 | 8 |
| 9 | 2 | 39 | 53 | 14 |
| 10 | 1 | 29 | 39 | 10 |
| 11 | 1 | 36 | 51 | 15 |
| 12 | 0 | 20 | 32 | 12 |

The model is not changed. The second cause belongs to the pump, whose current is to follow the ring's gain over temperature. The first is in the drift correction, which assumes that every band moves alike; a correction that scales the drift by each entry's own level, or one drift for each band, would need the ring bench's two ends to set it. Until one of them lands, `hop_relock_ns` at the temperature ends is over the limit and stays in `signoff/pending`.
