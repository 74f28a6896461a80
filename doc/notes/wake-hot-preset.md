# Wake: the preset misses the release at ss 125 °C

In 100 µs of standby at 125 °C the held nodes leak up from the captured level to where the currents into them balance, 0.60 to 0.73 V, near the supply (held-node bench, `doc/design/wake.md`). Most of the current is the pump's: its off sources and the follower's output device leak into the dump node, which the standby tie holds at VCTRL, 259 to 391 nA at 0.39 V, against 29 to 53 nA that the comparator's input switches take out. On wake the DAC's buffer must then bring VCTRL and `vc1` down by 240 to 330 mV. At ss 125 °C (0.665 V) the buffer's output stage sinks about 135 µA, so C1 and C2 (54 pF there) fall at 2.5 mV/ns, and 64 ns after the enables VCTRL is still 62 mV (28 LSB) and `vc1` 74 mV (33 LSB) above the code's tap; the ring then runs at 3.56 GHz against its final 2.95 GHz, and VCTRL comes within 2 mV of the tap only at the end of the 100 ns run (`python3 -m benches.wake --corner ss`). At ff 125 °C the faster buffer finishes the larger step in 37 ns.

The cause is the preset's slew after a leak that the wake sequence does not bound, not a node of the bench. No block was changed. Any of three changes would bound it: hold VCTRL and `vc1` through standby with the preset buffer (`dac_en` and `preset` high in standby, the buffer's standing current against the standby budget), stop the leak at its source in the pump's standby state, or lengthen the wake's preset from 16 cycles when the captured code is far from where a long standby leaves the nodes, which at 2.5 mV/ns needs about 100 to 130 ns at ss 125 °C. The first keeps every wake inside the 16 cycles and needs the standby power bench to price it.

The third was taken. The logic's wake now holds the preset for 32 reference cycles, after the request cycle that raises the enables, so the release comes 33 cycles (132 ns) after them. The wake bench at ss 125 °C with that sequence (`python3 -m benches.wake --corner ss --temp 125`, commit 614b9ef, 19.0 CPU minutes) has the preset within half an LSB at 108.5 ns, the dump node at 125.5 ns and the bias at 83.6 ns, and releases with VCTRL 0.13 LSB under the tap and the ring at its settled frequency. Every wake pays the 64 ns, so a wake at the same ratio takes 256 ns at ss −40 °C against 192 ns with 16 cycles (model, `doc/design/model.md`). Holding the nodes through standby would keep the shorter wake; it was not tried, because the buffer's standing current goes against the standby budget, which the logic's clock already exceeds.
