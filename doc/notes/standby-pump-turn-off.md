# Standby entry: VCTRL rises when the pump turns off

On transistors the standby entry at tt (`python3 -m benches.standby --corner tt`) moves VCTRL up by about 17 mV and `vc1` by 2.4 mV within the 20 ns from the pump's turn-off to the end of the run. The capture is taken before and is not affected, and the wake presets from the captured code.

The cause is in the pump's dump follower. Runs of the pump and filter alone (code 10, VCTRL and `vc1` at 0.3988 V, `en` falling at 2 ns, 5 ps step, 40 ns, by hand) show `vbp` at the supply and `vbns` and `vbnp` at ground within 0.2 ns, so the sources and sinks are off at once. The follower's first-stage output `fout` then rises by about 0.27 V. Its 1 pF Miller capacitor pushes that charge through the 5 kΩ zero resistor into the dump node, which `Nsn` and `Nsp` tie to VCTRL in standby, while the 112-fin output PMOS still conducts below its threshold until `fout` has reached the supply. The dump node rises to 0.50 V, and VCTRL, on C2 alone at first, reaches 0.418 V at 10 ns and falls back to 0.410 V at 40 ns as C1 shares the charge through R1.

A pull-up of `fout` of 8 fins instead of 1 brought `fout` to 0.66 V within 0.05 ns but left VCTRL at 0.423 V at 10 ns and 0.410 V at 40 ns, and an 8-fin pull-up of `vbp` changed nothing, because the move is the Miller capacitor's charge, not the output device's current. Both stayed at one fin.

The move is not judged. The level held in standby is only the starting point of the wake's preset from the captured code, and the held-node leakage moves the filter further over 100 µs of standby. The bench checks instead that VCTRL and `vc1` are within a quarter LSB of their level at every comparator edge of the capture (`capture_undisturbed_ok`).
