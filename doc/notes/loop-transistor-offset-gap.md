# Loop: with the resized detector the 500 ns transistor run locks 8 ps later than the settling run

With the detector's first drivers the three measures of the loop's offset at tt agreed: the settling run −8.22 ps, the detector and pump alone with VCTRL held (`make lock-point`) −7.79 ps, and the 500 ns run with every block on transistors (`make model-transistors`) −7.80 ps, all feedback early, and the cause was the detector's output pairs crossing 3.6 to 3.7 ps apart under the pump's switch load (see the note on the lock point). With the detector's outputs tapered to 16-fin drivers, whose pairs cross within 0.4 to 1.1 ps, the three moved by different amounts (schematic, tt, the same codes: band 1, DAC code 36, pump code 9):

| run | offset, feedback late positive |
|---|---|
| settling run, `signoff sim signoff/coctile.toml loop --corner tt`, settled at 541 ns | −1.31 ps |
| detector and pump alone, `make lock-point` | +2.10 ps |
| every block on transistors for 500 ns, `make model-transistors` (3530 CPU seconds) | +7.07 ps, the mean of its last 40 cycles |

The 500 ns run is nearly settled: its error falls by 0.005 ps a cycle over its last 20 cycles, at +6.83 ps at 498 ns. Between 346 and 362 ns its error dropped from 9.4 to 5.9 ps and came back to 7.0 ps within 30 ns, the response of the loop to a kick whose source was not found. So the settling run and the whole loop on transistors now differ by about 8 ps at tt, where the two-run form must hold them within 2 ps, and the lock-point bench lies between the two.

What the three share is the detector, the pump and the divider's output stage on `fb`. The settling run leaves out the ring, the buffer, the divider's count, the DAC and the comparator; the lock-point bench also holds VCTRL still. The 500 ns run starts from the supply ramp, with the pump's nodes at 0 V and a preset through the DAC's buffer, while the settling run and the ten cycles start from the pump's operating point.

Two runs of the loop bench's ten-cycle deck at tt, by hand, with the same block runs and start (VCTRL, `vc1` and VREG at the lock level, the pump at its operating point there), 30 reference cycles and no phase step, one as the bench builds it and one with the `Xdac` and `Xcmp` lines taken out (about 14 CPU minutes each, side by side, not kept as a target), settled alike: from −80 and −101 ps at the release to −3.61 ps at the 30th cycle, still rising by 0.02 ps a cycle, the two within 0.05 ps of each other from the 22nd cycle on. So the DAC and the comparator do not move the lock point, and the whole loop started as the ten cycles start sits about 2.3 ps from the settling run's −1.31 ps, not 8. The 500 ns run's +7 ps, and the kick at 350 ns, belong to its own start, and their cause was not found. Until it is, the sign-off's static phase error comes from the settling run, and the gap stands in `signoff/pending` (`loop-transistor-offset`).


With the loop decks' charge tolerance of 1e-18 C the lock point converges (`doc/notes/loop-lock-point-step.md`), and the settling run settles at +1.934 ps at tt in the sign-off of commit 89ee1df, within 0.1 ps of the detector and pump's own converged point. `make model-transistors` on the same tolerance (by hand, schematic, 12,423 CPU seconds, 467,312 points, since the control paces the ring's edges as well) locks at +2.739 ps with a model gap of 1.90%, 0.80 ps late of the settling run, inside the 2 ps of the two-run form. The cause of the gap was the 4 ps step at the default tolerance, under which neither run's lock point was converged.
