# Loop: with the resized detector the 500 ns transistor run locks 8 ps later than the settling run

With the detector's first drivers the three measures of the loop's offset at tt agreed: the settling run −8.22 ps, the detector and pump alone with VCTRL held (`make lock-point`) −7.79 ps, and the 500 ns run with every block on transistors (`make model-transistors`) −7.80 ps, all feedback early, and the cause was the detector's output pairs crossing 3.6 to 3.7 ps apart under the pump's switch load (see the note on the lock point). With the detector's outputs tapered to 16-fin drivers, whose pairs cross within 0.4 to 1.1 ps, the three moved by different amounts (schematic, tt, the same codes: band 1, DAC code 36, pump code 9):

| run | offset, feedback late positive |
|---|---|
| settling run, `signoff sim signoff/coctile.toml loop --corner tt`, settled at 729 ns | −1.26 ps |
| detector and pump alone, `make lock-point` | +2.10 ps |
| every block on transistors for 500 ns, `make model-transistors` (3530 CPU seconds) | +7.07 ps, the mean of its last 40 cycles |

The 500 ns run is nearly settled: its error falls by 0.005 ps a cycle over its last 20 cycles, at +6.83 ps at 498 ns. Between 346 and 362 ns its error dropped from 9.4 to 5.9 ps and came back to 7.0 ps within 30 ns, the response of the loop to a kick whose source was not found. So the settling run and the whole loop on transistors now differ by about 8 ps at tt, where the two-run form must hold them within 2 ps, and the lock-point bench lies between the two.

What the three share is the detector, the pump and the divider's output stage on `fb`. The settling run leaves out the ring, the buffer, the divider's count, the DAC and the comparator; the lock-point bench also holds VCTRL still. The DAC's idle current into VCTRL is at most 0.85 nA (0.2 ps at tt), and the comparator is not clocked in these decks. The cause was not found: the next runs are the 500 ns deck with the DAC and comparator taken off VCTRL, and the settling deck with the real ring and buffer on a held rail, each against the lock-point bench. Until then the sign-off's static phase error comes from the settling run, and the gap stands in `signoff/pending` (`loop-transistor-offset`).
