# Model: a preset at code 58, far from the level, took 820 ns at ss 125 °C

The design review's check of the drift window asks for hops from presets at DAC codes 6 and 58. Read as a preset at code 58 whatever the target's level, the hop to N = 7 at ss 125 °C, whose level sits near code 24, starts 34 codes (75 mV) high, about 30% fast, slips cycles and relocks in 820 ns (680 ns at tt 25 °C, to N = 9). The runs were `python3 -m benches.model` at ss 125 °C and from `tests/cases/model/tt.json` at tt, model figures from block runs of the schematic, at the 8.5 MHz target.

No valid entry holds such a code. An entry's code is the SAR's capture of its own level, moved by the logic's drift correction, and the stale mark refuses any entry whose corrected code leaves codes 6 to 58. What the window admits is an entry whose level has itself moved to the edge of the window. The bench therefore moves each target's band curve in frequency until its level sits at the tap of code 6 or 58, presets it at the SAR's capture of that level, and counts that in `hop_relock_ns` (192 ns at ss 125 °C, 292 ns at tt 25 °C). The preset at the edge code wherever the level lies is printed apart as `hop_edge_preset_ns` and gates nothing. A wrong drift correction, which does put the preset far from the level, is run physically in the hops from a table of the other temperature end.
