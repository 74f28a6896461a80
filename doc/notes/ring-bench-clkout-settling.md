# Ring bench: clkout's period during the buffer's settling

The ring bench read each run's frequency from three cycles of `clkout`, starting one cycle after the divider's supply had come up. Long runs of the bench's deck from the same start (tt, -40 °C, ten to thirteen cycles, one run each, schematic) show that `clkout`'s period is not yet the ring's in those cycles:

| band, level | ring period, cycles 2 to 10 (ps) | clkout period, cycles 2 to 4 (ps) | clkout period, last four cycles (ps) |
|---|---|---|---|
| 0, 0.46 V | 193.85 to 194.11 | 193.74 to 193.89 | 193.80 to 193.83 |
| 3, 0.39 V | 471.69 to 471.84 | 470.31 to 470.61 | 471.15 to 472.68 |
| 7, 0.32 V | 1470.69 to 1470.73 | 1456.99 to 1469.22 | 1470.45 to 1470.72 |
| 1, 0.32 V | 561.57 to 562.28 | 560.12 to 560.66 | 560.82 to 562.33 |

The buffer's input inverters are biased through 200 kΩ on their 10 fF coupling capacitors, so the trip point, and with it the buffer's delay, moves for several nanoseconds after the start; while the delay shrinks, `clkout`'s cycles are shorter than the ring's, by up to 1% in band 7 at 0.32 V. `clkout`'s edges also last about 4 ps and are crossed in one or two 5 ps steps, so each edge's interpolated time carries about a picosecond of error, 0.2% of a 470 ps cycle. The old reading was therefore 0.1 to 0.25% above the ring's frequency, which is the frequency that `clkout` settles to.

The bench now reads the frequency from the crossings of the ring's own differential output, `outp - outn`, whose edges span a quarter of a cycle and many steps. In the slow bands the ring holds its period within 0.05% from its second cycle, and in the fast ones once the rail has settled from the kick, about 0.4 ns into the run (see the note on the bench's time step and run length). `clkout` is still checked to rise once in every measured ring cycle, and the duty cycle is still read at `clkout`.
