# Wake: the preset follows the tap while the string comes up

With `dac_en` low the string is cut at its top switch, so every tap and the switch tree sit near ground through the bottom resistor and leakage, 0.03 to 0.13 V at the wake edge. The logic raises `dac_en` and `preset` together, so the buffer drives VCTRL and `vc1` towards a tap that is still rising through the tree's resistance and the hold capacitor, and at ss −40 °C VCTRL first falls from 0.364 to 0.319 V (45 mV, 20 LSB) over 15 ns before it returns with the tap and settles to half an LSB 27 ns after the edge; at tt 25 °C it falls from 0.403 to 0.354 V and settles at 16 ns (`python3 -m benches.wake --corner ss --temp -40` and `--corner tt`). Inside the 64 ns this costs only time, but the dip also pulls VREG and the ring's first cycles low.

The cause is the order of the enables, not a circuit fault. Raising `dac_en` one or two reference cycles before `preset` on wake, while the pump and regulator start anyway, would let the string settle first; the logic was not changed here, and the wake bench raises the four enables together as the logic does.

The logic now raises `dac_en` in the request cycle, a reference cycle ahead of `preset`. In the wake's preset run at ss −40 °C (`python3 -m benches.model --corner ss --temp -40`, schematic) the tap is still at 0.09 V when the preset starts 4 ns after the enables, and VCTRL dips from 0.364 V by 30, 36 and 42 mV at 0.95, 1 and 1.05 of the supply, lowest 16 to 18 ns after the enables, and settles within half an LSB at 26 to 30 ns. One cycle is too short for a string that takes about 20 ns to come up. A lead of five or six cycles, or a preset that waits for the tap, would remove the dip; neither is built, and the dip costs no time at the release, which comes at 132 ns.
